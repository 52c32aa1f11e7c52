# Tuning range and fine step over the corners

## What failed

Once the ring carried the replica of its injection stage and the trim, the tuning bench missed two of the plan's targets. The lowest band at ss_1v14_125c lay at 0.725 GHz, above the 0.71 GHz that leaves 5 % inside the row, because the constant-gm current rises by about 30 % from 25 to 125 C while the ring slows less. The largest fine step at ff_1v26_m40c was 0.116 %, against 0.085 %.

## Cause

The fine bank was split over ph1 and ph2. After the replica's input loaded ph2, a unit on ph1 was worth 1.35 units on ph2 at the slow corner and 1.7 at the fast one. Bit 0 is a single unit on ph1, so every step that sets bit 0 was the largest, and the ratio moved with the corner. The slow corner's lowest band follows the DAC's always-on current, which the reference sets.

## Attempts

Each attempt was run with the tuning bench at the three corners. Attempts 0 to 2 used the ring as it stood after the replica was added, attempts 3 and 4 the ring with the larger sense buffers and pbias mirror. Frequencies are in GHz, the overlap and the step in %.

| Attempt | Change | Corner | range_low | range_high | band_overlap | fine_step |
|---|---|---|---|---|---|---|
| 0 | replica and trim added, DAC and bank unchanged | tt | 0.634 | 1.611 | 34.3 | 0.090 |
| | | ss | 0.725 | 1.351 | 23.4 | 0.062 |
| | | ff | 0.591 | 1.801 | 41.0 | 0.116 |
| 1 | every fine unit on ph2, 0.15 um long; a fifth of the reference's resistance in rsil | tt | 0.698 | 1.666 | 26.4 | 0.065 |
| | | ss | 0.719 | 1.361 | 24.5 | 0.054 |
| | | ff | 0.709 | 1.967 | 29.1 | 0.080 |
| 2 | 15 always-on units instead of 16 | tt | 0.660 | 1.649 | 21.0 | 0.065 |
| | | ss | 0.683 | 1.353 | 18.1 | 0.054 |
| | | ff | 0.663 | 1.938 | 23.3 | 0.080 |
| 3 | DAC units steer their current (for the bias bench), new ring | tt | 0.634 | 1.598 | 29.0 | 0.073 |
| | | ss | 0.660 | 1.309 | 21.2 | 0.058 |
| | | ff | 0.645 | 1.877 | 35.2 | 0.089 |
| 4 | fine units 0.14 um long | tt | 0.641 | 1.600 | 20.1 | 0.064 |
| | | ss | 0.666 | 1.311 | 10.3 | 0.050 |
| | | ff | 0.652 | 1.880 | 27.8 | 0.079 |

## Fix

The whole bank sits on ph2, so all units are worth the same and the steps rise only with the code. Moving the units off ph1 also unloaded it, which alone raised the fast corner's lowest band by 12 %. A fifth of the constant-gm resistor is now rsil, whose temperature coefficient of 3100 ppm/K against rppd's 170 ppm/K takes about 7 % off the slow corner's current and adds about 6 % at the fast corner. With one always-on unit fewer the lowest band lies at 0.666 GHz at the slow corner. The ring's later changes raised the fast corner's step to 0.089 %, which meets the row's 0.1 % but not the plan's 0.085 %. Units 0.14 um long brought it to 0.079 % in attempt 4, but that attempt was read with a changed tuning bench that was not finished, and its overlap at the slow corner fell to 10.3 %, so the bank stays at 0.15 um. The binding figures are the fast corner's fine step and the slow corner's overlap at code 0, which a shorter unit trades against each other: at 0.135 um the step was 0.073 % and the overlap 3.7 %.

## Run

`python3 bench/tuning.py` on scratch copies of the DAC and the bank for attempts 0 to 2, with the ring of that time, and `signoff sim signoff/ascilo.toml tuning --corner NAME` for attempts 3 and 4.
