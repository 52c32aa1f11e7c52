# The sense flop's hit window ended at injection's stable point

In an early model bench run at tt_1v20_25c (ring core fed by the reference chain and the sense flop, delay code 8, trim 16), `hit` was 1 for phases from 373 ps to 1 ps before the injection map's stable point and 0 for every phase after it. The cycle plant needs a window on both sides of the stable point, because the tracker integrates only cycles that hit and the lock detector requires every cycle to hit, so the logic could not hold lock and the bench gave no lock time.

Cause: `reach` rose too early against ph0's fall with the ring at the stable point. The pulse logic now raises `reach` three stage delays after the window closes, and the map's `hit` column gives windows from 357 ps before to 145 ps after the stable point at tt_1v20_25c and from 405 ps before to 96 ps after at ss_1v14_125c. The bench still prints no lock time, and says why, whenever the window misses either side.
