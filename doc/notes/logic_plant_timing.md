# Cycle plant: Johnson changes rounded past the next edge

The first comparison of the SystemVerilog cycle plant with `model/cycle.py` at N = 8 agreed for 152 cycles and then fell one cycle behind for good: the Johnson state read one index low and one divided-clock edge was missing.

The plant places each change of the Johnson state at its time within the reference cycle with a relative delay from the previous change. Icarus rounds every delay to the 1 ps precision of the timescale, and with about ten changes a cycle the rounding added up past the clamp of 2 ps before the next edge, so the plant's loop missed that edge.

Fix: each delay is now taken from the absolute time of the cycle's edge, so the rounding stays within half a picosecond and never accumulates. The comparison test then agreed on all 700 cycles at N = 8 and 10.
