# Deterministic jitter over 15 ps

## What fails

The deterministic jitter of the settled loop, peak to peak over its last 20 reference cycles,
stays above the 15 ps row at 1.0 GHz at every corner.

| Design | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | Run |
|---|---|---|---|---|
| sense from the ring's edge against the delayed reference | not settled | not settled | not settled | sign-off run of 2505dad |
| replica sense with its trim, tracker on hits only | 20.6 ps | not settled | not run | sim, replica design of de01d19 to f536b85 |
| tracker holds eight hits after capture | 16.84 ps | not settled at cycle 65 | 20.13 ps | sign-off run of 58ac7da |
| closed run goes on to cycle 80 until locked | 16.84 ps | 16.02 ps | 20.13 ps | sim with the loop bench of 0c3cef5 |
| fraction units, modulator on steps of 1/N LSB | 19.38 ps | not run | not run | sim of the tree before 106d723 |
| fraction units, buffered sense latch | 7.47 ps | 10.92 ps | 9.74 ps | sim of abcbdca |

At 800 MHz the same runs read 21.53, 13.89 and 22.53 ps, and the last one 13.44, 7.30 and 19.28 ps.

## Cause

The tracker settles where injection corrects the sense chain's offset every cycle, so the
offset is deterministic jitter directly. The trim removes the offset that the chain shows with
injection off, but with injection on the reshaped fall of ph0 reads differently in the sense
buffers, and the injection bench finds 4 to 14 ps of correction left at the trimmed decision
point (`sense_offset_slope.md`, five sense chains tried). On top of that the tracker's
bang-bang swing adds a few picoseconds, and the slow corner's decision point moves with the
fine code (`tracker_capture.md`).


## Met at 1.0 GHz

The fraction units moved the modulator's step from 7.3 to 0.73 ps of drift, and buffers between
the sense flop's mutual exclusion and its latch removed 3.3 ps of hysteresis that had held the
loop in a slow limit cycle (`senseflop_hysteresis.md`). The row is met at every corner at
1.0 GHz. At 800 MHz it misses at ff_1v26_m40c, where the injection map has a weak second stable
point.

## What is next

The calibration with injection on, which removes the sense offset that injection corrects every
cycle and which the 8 ps stretch waits for, and one stable point at ff_1v26_m40c and 800 MHz.
