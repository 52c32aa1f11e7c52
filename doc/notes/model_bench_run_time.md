# Model and agreement benches over their run time

## What failed

The architecture gives the model bench 8 core-minutes a corner and the agreement bench 15. The model bench took 455, 456 and 553 s at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c (445, 442 and 529 s of processor), and the agreement bench 930 to 1000 s, 943 s at ff_1v26_m40c of which the closed run took 486 s. In a sign-off run with eight benches at once the model bench reached its time limit.

## Cause

The model bench spent about 40 % of its time on the injection map (fourteen runs of 7.5 ns with the reference chain), a quarter on the band runs, and the rest on the ISF (two runs of 52 ring cycles), the ring's noise (96 noise analyses) and the settling runs. The agreement bench repeats the bands and the map and adds a closed run of the whole IP over 26 reference cycles.

## Fix

Counts were cut where the measurement does not depend on them, and the step and the settling runs were kept.

| Count | Before | After |
|---|---|---|
| charge kicks for the ISF | 48 | 30 |
| bias points of the ring's noise | 32 | 24 |
| map points within 50 ps of the stable point | 5 | 3 |
| ring cycles read after the two skipped, each map point | 2 | 1 |
| reference cycles of the closed run | 26 | 22 |
| cycles from the phase step to the word step | 11 | 9 |

On the map runs of the earlier ff_1v26_m40c model bench, reading one cycle and keeping three of the five dense points moved β from 0.4043 to 0.3983 and the hold from 29.69 to 29.89 ps. The word step is now read over 9 cycles, and its size over cycles 6 to 8 after it, where at ss_1v14_125c (β = 0.29) some 10 % of the move is still to come. Its baseline lies 6 to 8 cycles after the phase step, where at ss_1v14_125c about 5 ps of that step remain, in the model's trajectory as in the transistors'.

Two cuts were tried and dropped. Band runs of 12 ns in place of 14 read the lowest band 0.33 % higher while its bias still settled. Free runs of 6 ns in place of 7 read the ring's drift over four periods instead of five, which moved the model's settled word step from 26.9 to 29.8 ps at ff_1v26_m40c while the transistors stayed at 26.3 ps, and raised the word-step error from 5.7 to 13.3 %.

| Bench | Corner | Before (s, wall) | After (s, wall) | After (s, processor) |
|---|---|---|---|---|
| model | tt_1v20_25c | 455 | 360 | 359 |
| model | ss_1v14_125c | 456 | 342 | 342 |
| model | ff_1v26_m40c | 553 | 459 | 416 |
| agreement | tt_1v20_25c | | 800 | 779 |
| agreement | ss_1v14_125c | | 700 | 701 |
| agreement | ff_1v26_m40c | 943 | 848 | 839 |

The times after the cut come from `signoff sim` runs while the machine ran four to eight simulations at once, and they vary by about 15 % with that load: an agreement run at ff_1v26_m40c with 6 ns free runs took 719 s at a lighter load. The model bench stays under 8 minutes of one core at every corner and the agreement bench under 15.
