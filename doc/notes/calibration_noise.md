# Calibration under the budget's ring noise

The calibration cases of the logic bench run on noiseless plants, and there the residual is at
most 0.75 ps. With the ring noise of the noise budget the settled codes of the two regimes carry
noise and the trim search's majorities do too, so the residual is coarser and at times beyond the
1.7 ps that the jitter budget gives the calibration.

What was run: the `calibration` case of `bench/logic/logic_tb.sv` on the typical corner plant with
1.78 ps of ring noise a reference cycle (−95 dBc/Hz at 1 MHz read as a 1/f² spectrum), sense
offsets of −14 and 14 ps, N = 10 and 8, seeds 1 to 8, the calibration register at 32, and sense
decision noise of 0, 0.3 and 1 ps rms, 32 runs at each level, through `model.rtl_lock.run_case`
outside the bench.

| Sense noise (ps rms) | Residual rms, worst (ps) | Code error rms, worst (LSB) | Runs over 1.7 ps |
|---|---|---|---|
| 0 | 0.91, 2.75 | 0.099, 0.203 | 3 of 32 |
| 0.3 | 0.93, 1.75 | 0.109, 0.271 | 4 of 32 |
| 1.0 | 0.98, 2.00 | 0.124, 0.311 | 6 of 32 |

Cause: with noise the sign changes at almost every cycle, so the settle gear falls to the tracking
gear within a few hits while the code is still a few tenths of an LSB from its balance, and the
tracking gear moves it by only 1/128 LSB a hit. The sum of 16 codes then holds that remainder.
At 0.3 ps of sense noise, waiting 4 hits in the tracking gear before the sum gave a code error
of 0.154 LSB rms, 16 hits 0.086 and 32 hits 0.062 (seeds 1 to 5, 20 runs each), and 24, 32 and 48
hits gave 0.095, 0.089 and 0.075 (seeds 1 to 8, 32 runs each). The tracker waits 16 hits
(`CALIBRATE_WAIT`), which costs 36 cycles against 4. Holding the gear at 1/32 or 1/64 LSB
through the regimes, with the settle gear's proportional kick, was no better (0.124 and
0.109 LSB rms, seeds 1 to 6).

Not fixed. A bound of 1.7 ps at every seed needs either a longer average of more than 16 codes
in each regime, whose sum no longer fits the register as it is, or a settle that does not count
noisy sign changes as progress. Either adds cycles to the lock time, which stands at 15.9 µs on
the fast corner's plant at N = 8.
