# Model and agreement bench run time

## Where the time goes

At tt_1v20_25c with N = 10 (sim 2ecff2f) the model bench took 178 s. The ten band runs took 50 s, the settling runs of the ring core and of the reference chain 22 s, the ISF's free and kicked runs 23 s, the ring noise 15 s and the injection map 62 s (42 s for the nine coarse runs, 21 s for the five dense ones). The agreement bench took 379 s, of which the closed run took 194 s (22,450 time points at 100 steps a ring cycle), the injection map 68 s, the bands 48 s and the three IP settling runs 40 s. Starting ngspice and reading the kit's models costs about 1 s a run.

## Changes tried and not kept

| Change | Run | Figures against sim 2ecff2f | Seconds |
| --- | --- | --- | --- |
| map at 50 steps a ring period, each map run ended at its own edge | model, tt_1v20_25c, N = 10 | β 0.3773 against 0.3751, track_bw 7.684 against 7.626 MHz, ij_rms 5.065 against 5.101 ps | 151 against 178 |
| the same | model, ff_1v26_m40c, N = 8 | β 0.0434 against 0.0624, track_bw 0.706 against 1.026 MHz, ij_rms 46.64 against 34.93 ps | 142 against 161 |
| the same, and the closed run and its free runs at 50 steps | agreement, tt_1v20_25c | phase step 3.88 against 3.12 %, word step 8.58 against 3.83 %, drift at the start code 6.48 against −3.18 ps | 254 against 379 |
| the map change alone, closed run at 100 steps | agreement, tt_1v20_25c | phase step 3.40 against 3.12 %, word step 4.34 against 3.83 % | 314 against 379 |
| bands in one ngspice session, codes from DC sources in place of tie cells | bands alone, tt_1v20_25c | band frequencies up to 279 ppm apart (coarse 0, fine 0) | 38 against 50 |

The runs named "the same" and "the map change alone" are sim 2ecff2f with those edits, which were not committed. At 50 steps the map moves β at ff_1v26_m40c with N = 8, where the map has two falling crossings, well past 3 %, and the word step's error at tt moves by 0.51 %-points. At 50 steps the IP's period lengthens by about 0.1 %, so the closed run settles at another phase and the word step's error more than doubles. The tie cells' output resistance moves the ring's band frequency, so codes driven from ideal sources do not measure the same circuit.

## Not yet run

Ending each map run at its own reference edge, at 100 steps, leaves every read in place and saves about 7 % of the map's time. It has not been run on its own. The run times above were taken with other work on the machine, and the before and after runs at tt did not run side by side.
