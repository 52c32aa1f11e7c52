# Fraction windows short by half a ring cycle

Each fraction window starts on an edge of `js2` and ends on an edge of another Johnson bit, so its on-time is a whole number of ring cycles only if every Johnson edge follows the divider clock's rise by the same delay. In the first loop runs with the crossing, the code applied over a period with k held read about half a unit-cycle (0.5 / N LSB) below the logic's code for k = 9 and 10 at N = 8 and k = 11 at N = 10 (design review, findings 39 and 45).

## Cause

`js0` and `js2` were taken from the first node of TSPC stages 1 and 3. That node follows the z node of the stage before only while the clock is low, so it falls about 140 ps after the clock's rise but rises only after the clock's fall, 600 ps after the rise at 1 GHz. A deck of the divider with a 1 GHz clock at tt_1v20_25c read these edge delays after the clock's rise.

| Output | Rise (ps) | Fall (ps) |
|---|---|---|
| `js0`, first node of stage 1 | 602 | 154 |
| `js1`, z node | 107 | 140 |
| `js2`, first node of stage 3 | 603 | 134 |
| `js3`, z node | 103 | 130 |
| `js4`, inverter on z4 | 177 | 144 |

Unit 0's windows all start on the rise of `js2`, so every window of unit 0 that is not always on was short by half a ring cycle. Unit 1's window of N/2 is `not js2` and ends on that rise, so it was long by the same amount. Where both appear (k = N with N/2 and N/2, or k = 6 at N = 8) the errors cancel, which is why the and windows seemed right and the or windows did not. The or windows themselves read as whole cycles. The shortfall was also present at k = 1 to 4 at N = 8, k = 1 to 6 and 12 to 15 at N = 10, and as an excess at k = 12 at N = 8.

A deck with the transistor divider, the d_cosim logic at held codes (fine 98, every k), the bridges and kit buffers of the loop bench read each unit's on-time per reference period at tt_1v20_25c.

| Case | Unit 0 (cycles) | Unit 1 (cycles) | Applied − logic (LSB) |
|---|---|---|---|
| N = 8, k = 9 (4 and 5), first nodes | 3.530 | 4.974 | −0.0619 |
| N = 8, k = 12 (8 and 4), first nodes | 8.000 | 4.474 | +0.0593 |
| N = 10, k = 12 (6 and 6), first nodes | 5.533 | 5.968 | −0.0499 |
| N = 8, k = 9, matched drivers | 4.002 | 5.010 | +0.0016 |
| N = 8, k = 12, matched drivers | 8.000 | 4.002 | +0.0003 |
| N = 10, k = 12, matched drivers | 6.013 | 6.013 | +0.0026 |
| N = 10, k = 5 (4 and 1), matched drivers | 4.023 | 1.013 | +0.0036 |

The loop bench's reading integrates the lines between reference edges and is right: a synthetic waveform with whole windows reads the logic's code within 3e-4 LSB, and one with a window half a cycle short reads 0.0625 LSB low (the unit test of the held-code check).

## Fix

No output is taken from a first node. `js0`, `js2` and `js4` are each one inverter on z0, z2 and z4, and `js1` and `js3` two inverters on z1 and z3, sized so that the edges the windows use (both edges of `js2` and `js3`, the falls of `js0` and `js1` and the rise of `js4`) lie within 30 ps of each other at every corner. The decoder is unchanged. The divider has 80 devices where it had 68 and draws 94.4 µW at tt_1v20_25c where it drew 90.9.

The loop bench prints `held_code_error_lsb`, the largest difference between the applied and the logic's code over the read cycles whose logic integer and fraction equal those of the cycle before, and fails above 0.01 LSB. 0.01 LSB is 100 ps of on-time in a reference period at either N.

## Attempts

| Attempt | Edge delays, tt (ps) | Largest error over all k | Outcome |
|---|---|---|---|
| One inverter (0.64/0.64 µm) on z0 and z2 for `js0` and `js2`, scratch deck on b4305ca | `js2` rise 190 against `js3` rise 104 | 0.0084 LSB at tt in the deck, 0.0138 at ss_1v14_125c from the edge delays | fails 0.01 at ss, the inverted outputs lag the z nodes by 60 to 120 ps |
| Wider inverters and a weaker pull-up on z1 and z3, scratch decks | rises of `js0` and `js2` later, since the z node's weak pull-down then carries more load | 0.0109 to 0.0135 LSB at ss | fails at ss |
| Two inverters on z1 and z3 besides one on z0 and z2, sized per output (a1c011a) | all used edges 168 to 193 at tt, 230 to 259 at ss | 0.0038 LSB at ss from the edge delays, 0.0036 at tt in the deck | kept |

The figures at ss_1v14_125c and ff_1v26_m40c come from the divider's edge delays at those corners applied to the decoder's gates, not from the full deck. The outputs' glitch is under 60 mV at every corner, against 150 mV on `js1` and `js3` before.

## Loop bench runs

| Run | held_code_error_lsb | dj_pp_ps | spur_dbc | locked |
|---|---|---|---|---|
| tt_1v20_25c, N = 8, b4305ca divider with the a1c011a bench | 0.0660 (fails) | 3.46 | −58.24 | 1 |
| tt_1v20_25c, N = 10, sim a1c011a | 0.0019 | 3.85 | −65.06 | 1 |
| tt_1v20_25c, N = 8, sim a1c011a | not reached | | | |

Each was `signoff sim signoff/ascilo.toml loop --corner tt_1v20_25c --at ndiv=N`. At N = 10 the code applied over the read cycles after the carry averaged 88.045 against the logic's 88.044. The run at N = 8 on a1c011a stopped in the shared preparation with "only 2 branch points within 50 ps of the stable point at 253.6 ps". On the old divider the same map's third fit point lay 49.4 ps from its stable point at 252.7 ps, so a shift of about 1 ps in the map leaves the fit with two points. The map's dense points are placed around the coarse estimate of the stable point and not around the refined one, which is a matter for the injection bench. ss_1v14_125c and ff_1v26_m40c were not run on the loop bench.
