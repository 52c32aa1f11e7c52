# Divider device count

The divider had 89 MOS instances, then 68, and has 80 since its Johnson outputs were given matched drivers. The target of 55 was not reached, because five TSPC flip-flops need at least 41 devices even with one shared evaluate foot. The n10 select and the self-correction each add four more, and the clock buffer, reset, the held stage 4, the five `js` drivers and `div` take the rest.

## What changed

The stages are chained from z node to first stage input without inverters, so stages 1 and 3 store the true bit and stages 0, 2 and 4 the inverted bit. The first node of stages 1 and 3 is the true bit of the stage before, but it rises only once the clock falls, half a ring cycle late, so it drives no output (see `fraction_or_windows.md`). `js0`, `js2` and `js4` take one inverter from z0, z2 and z4, and `js1` and `js3` two from z1 and z3, so every Johnson edge follows the clock's rise, and the edges that the fraction's windows use lie within 30 ps of each other at every corner. The z nodes carry the shallow TSPC glitch that the weak output stacks limit (up to 0.26 V on z1 to z3 and 0.37 V on z4 at 1 GHz), and the drivers' thresholds keep it off the outputs.

Stage 0 takes `z4 and (n10 or x4)`. In N = 8 mode stage 4 is held with `z4` high, so the input is `x4`, the first node of stage 4, which holds `not js3` while the clock is low. Stage 2 takes `js1 and (js0 or js2)`. A check over every state of both modes shows that the legal cycle is kept and that every other state reaches it. No cheaper rule passed the same check: no stage 0 input of up to four literals, and no two-literal rule in any stage next to the n10 select.

Reset gates the clock low, so every z node floats and one device per stage sets it without a fight. If `rst_n` rises while the clock is high, the internal clock rises at that moment and the counter takes one step.

## Results

| Run | div10_ok | div8_ok | power_uw |
|---|---|---|---|
| signoff sim divider at tt_1v20_25c, sim a1c011a | 1 | 1 | 94.4 |
| signoff sim divider at ss_1v14_125c, sim a1c011a | 1 | 1 | 82.9 |
| signoff sim divider at ff_1v26_m40c, sim a1c011a | 1 | 1 | 108.0 |

Before the matched drivers (68 devices) the same runs read 90.9, 79.8 and 104.0 µW.

Scratch runs of the same deck at 2 GHz count 10 and 8 clocks a `div` period at ss_1v14_125c with a 48 to 49 % duty cycle, and at ff_1v26_m40c too. Reset with the clock stopped high or low clears every stage and leaves no supply current.
