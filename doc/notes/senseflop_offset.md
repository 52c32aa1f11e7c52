# Sense flop decision point moved with clock buffering and history

Two versions of the sense amplifier flop missed a small decision point. With an internal two-inverter clock buffer, the offset was -77 ps at tt_1v20_25c and -104 ps at ss_1v14_125c, because the buffer and the slow evaluation delayed the sampling aperture well past the clock pin's edge. Removing the buffer, widening the tail and slowing the input buffer with 0.3 µm channels moved it to within 3 ps at every corner. The set-reset latch then loaded its two inputs unequally and through its stored state, so the decision point depended on the previous decision (1.3 ps after a one, 5.6 ps after a zero). The latch now has matched sides, with the sense nodes driving the devices next to the rails, and the offset is 0.9 ps after a one and 0.8 ps after a zero. Each of these numbers came from the sense flop bench's bisection, run as a scratch deck at tt_1v20_25c (and ss_1v14_125c for the first one).
