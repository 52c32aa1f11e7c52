# Sense flop hysteresis

## What failed

With the fraction units in place the loop at tt_1v20_25c, N = 10, held a slow limit cycle: the
effective fine code swung by 0.8 to 1.3 LSB over 20 to 30 reference cycles, the output's phase
wandered by about 9 ps, and the deterministic jitter read 19.4 to 20.4 ps (signoff sim, loop
bench, two tracker settings). The sense's decisions lagged the sign of the measured correction
(own's fall against inj's) by three to six cycles. The decision flipped to inj first at +1.0 to
+1.3 ps and back to own first at -2.0 to -2.5 ps.

## Cause

The mutual exclusion drove the decision latch's gates directly. Which of a latch's set devices
conducts depends on the stored decision, so the gate load on won and wij changed with it, and
a near tie went the way of the previous decision. The senseflop bench's offset bisection read
+1.51 ps with the latch starting at q = 0 and -1.82 ps starting at q = 1, 3.3 ps of hysteresis
at tt_1v20_25c. An ideal linear plant around the same RTL in Icarus settles to the tracking gear
by cycle 38 and holds the phase within 1 ps, so the tracker was not the cause.

## Fix

Two inverters on each side between the mutual exclusion and the latch, so won and wij each see
one inverter input whatever the latch holds. The offset bisection then reads the same from
either start, -0.168 ps at tt_1v20_25c, -0.212 ps at ss_1v14_125c and -0.168 ps at
ff_1v26_m40c (signoff sim, senseflop bench, run once with `.ic v(xflop.qi)=0` and once with
`{vdd}` on a scratch copy of the bench). The fall to q grows from 400 to 453 ps at tt, well
inside the half period before the logic samples it.

The senseflop bench itself still starts from q = 0 only; a case that decides after a decision
of each sign is not built yet.
