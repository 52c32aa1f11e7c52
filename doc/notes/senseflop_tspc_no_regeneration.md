# A TSPC sense flop holds an undecided output

The first sense flop was a true single-phase clock flop. Near its decision point the evaluate node was only partly discharged, and since a TSPC stage has no positive feedback, q stayed at an intermediate level (0.3 V to 0.9 V) for as long as the clock was high. The tracker's kit flop would then sample an undecided level. The flop was replaced by a sense amplifier with cross-coupled devices and a set-reset latch, which regenerates any small difference to full levels. The effect showed in a scratch bisection deck at tt_1v20_25c, where q read 0.6 V half a nanosecond after the clock at the flip point.
