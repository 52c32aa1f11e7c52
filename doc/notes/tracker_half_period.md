# Tracker: the sign's path through half a reference period

## What failed

With `early` and `hit` taken at the falling edge of `ref_clk`, the tracker has half a period from those two flops to its registers. The first tracker with the fraction computed its next state once, with the sign as an input, and the synthesised path from `early_sampled` to `tracker.residue` was 11.9 ns long at the kit's slow Liberty, arriving at 16.9 ns against a required 9.6 ns.

## Cause

The modulator on fraction steps multiplied the integrated code by N, compared the candidate fraction against the carry limits and rebuilt the residue from the new pair, all after the sign's gear and increment. Writing both signs' results and choosing between them did not help: yosys merges two adders that share an operand and feed one multiplexer by moving the multiplexer ahead of them, step by step, so the choice moved back to the start of the datapath.

## Fix

The integrated code counts 1/256 of a fraction step, so no multiplication by N stays in the loop, and its increments are still the same 1/256 LSB multiples. The modulator's input is a common term from this cycle's registers (integrated code, leaked residue, rounding and the integer code's offset) plus the sign's small increment and kick, and the residue is the low byte of the sum. Both signs' next states are worked out and the sign chooses between them through AND-OR masks, which synthesis leaves alone.

## Runs

The flow's synthesis step (`make ... synth` with `flow/config.mk`) and OpenSTA on its netlist with `flow/ascilo_control.sdc`, slow Liberty, ideal clocks. Before: worst setup slack -7.35 ns, the path starting at `early_sampled`. After: the worst path into the tracker's registers is the half-period path from `hit_sampled`, 1.85 ns long, with 2.73 ns of slack, and the worst from `early_sampled` ends in the lock detector with 2.72 ns. In the routed design of the last flow bench run (`signoff sim signoff/ascilo.toml flow`) the worst half-period path from the falling-edge flops ends at `tracker.fraction_code[1]` with 1.48 ns of slack at the slow Liberty. The tracker's own bench and the logic bench gave the same results before and after the restructuring.
