# Tracker: the settle gear rang on signs older than its moves

## What failed

Once the effective code crossed into the divided clock's domain, the transistor acquisition at tt_1v20_25c with N = 10 settled at cycle 50 of 75 (CI 3d0f30a), against cycle 18 of 40 before the crossing, and the loop bench's settling run on the cycle plant read 36 to 71 at the six corner and N runs. The applied code moved in blocks every 4 to 5 cycles, and the loop rang with a period of about 20 cycles and an amplitude of about 1 LSB.

## Cause

The settle gear's step of 1/2 LSB and its kick of 1/4 LSB are always more than one fraction step, so every code it makes crosses as a move by request and acknowledge. The ring takes a move 1.5 to 2.5 reference periods after the edge that made it, and the crossing sees the acknowledge about four periods after that edge and takes no new code before. The tracker went on integrating a sign every cycle in that time. Those signs were decided on the code before the move, so the integrator ran several steps past the point where the phase turned, and the next move carried all of them at once.

## Fix

The crossing gives `pending`, a move sent whose acknowledge it has not yet seen, worked out from its registers. While it is set, a hit in the settle gear is taken like a cycle whose window was held off: the code, integrator, modulator, gear and run of equal signs hold, and the calibration counts no sample. The first sign taken after the acknowledge reads a phase error built up over a whole period at the new code. The settle gear then takes one sign about every fifth cycle. Capture, the calibration's move and trim search and the tracking gear, whose steps cross as one Gray bit, do not wait. A cycle that hits while the tracker waits before its first integration holds and does not detune, since the detune answers a miss.

Acting on every sign in the first gear and waiting only from the first sign change on was also tried. It rang as before, with the worst runs below settling at cycles 70 to 78, because the first reversal overshoots by about 3 LSB.

## Runs

The settling runs are `model.rtl_lock.settle` on the logic bench's corner plants (`bench/logic.py` `corner_plant`), in the band whose zero-drift code lies nearest mid-scale, for 300 cycles from codes 2 and 1 LSB below and above that code, with a phase error of −170, −100 and +100 ps. That makes 12 runs at each corner and N. The settle cycle is `settle_cycle` of `bench/loop.py`. The later columns give the largest distance of the code's 10-cycle mean from its final mean, and of the phase error from its final mean, between cycles 40 and 110. Before is an export of commit 3d0f30a, after one of commit 14dfaf6.

| Plant | N | Settled by cycle, before | After | Code mean off after cycle 40 (LSB), before | After | Phase off after cycle 40 (ps), before | After |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v20_25c | 10 | 48 to 60 | 9 to 29 | 2.54 | 0.45 | 32.6 | 12.1 |
| tt_1v20_25c | 8 | 51 to 60 | 9 to 29 | 2.55 | 0.49 | 36.2 | 13.0 |
| ss_1v14_125c | 10 | 51 to 61 | 9 to 30 | 2.88 | 0.49 | 33.9 | 10.3 |
| ss_1v14_125c | 8 | 51 to 61 | 9 to 28 | 2.61 | 0.51 | 29.3 | 10.9 |
| ff_1v26_m40c | 10 | 51 to 61 | 9 to 28 | 2.59 | 0.50 | 42.5 | 16.7 |
| ff_1v26_m40c | 8 | 35 to 60 | 9 to 29 | 2.53 | 0.50 | 42.9 | 15.0 |

On the typical plant with β at 0.2 and 0.45 the worst run settled at cycles 31 and 29, against 74 and 58 before. On the model bench's plants at tt_1v20_25c (the runs below, ring noise set to 0 and no calibration, so the sense offset of 9.35 and 14.49 ps stays), the worst run settled at cycle 39 at N = 10 and 44 at N = 8, against 53 at both. The sense offset there puts the final code 2.5 LSB below the zero-drift code at N = 8, so the starts above it are 3 to 4.5 LSB away, and at one sign every fifth cycle the settle gear slews about 0.1 LSB a cycle. From 3 LSB off on the typical plant the runs settled at cycles 30 to 48 against 57 to 74. From 4 LSB below and 6 LSB either side the runs are set by the capture and were the same before and after, and the run from 4 LSB below at −170 ps settled in neither. From 4 LSB above they settled at cycles 40 to 42 against 58.

`model.rtl_lock.lock_time_us` on the corner plants, with the calibration, gave the same cold-start lock times as the logic bench's lock cases.

| Plant | Lock time at N = 10, before (µs) | After | Lock time at N = 8, before (µs) | After |
| --- | --- | --- | --- | --- |
| tt_1v20_25c | 12.23 | 12.23 | 12.90 | 12.26 |
| ss_1v14_125c | 12.23 | 12.23 | 12.90 | 12.26 |
| ff_1v26_m40c | 12.87 | 12.23 | 18.01 | 17.37 |

Lock comes at the end of a 64-cycle window, so a lock time moves by whole windows.

`python3 bench/logic.py` passed every case before (3d0f30a) and after (14dfaf6), with `reset_unknowns = 0`. The two new cases, `settle_wait_n10` and `settle_wait_n8`, waited out 56 and 46 hits and their longest stretch of the settle gear was 54 and 44 cycles. With the tracker's wait removed in a scratch copy, both failed the check that the settle gear holds while a move is open, with stretches of 72 and 73 cycles. The calibration's largest code error is 0.0315 LSB (`calibration_n8_minus5ps`) against 0.0168 before, and its residual at most 0.5 ps as before. `swing_beta025` reads 1.03 ps against 0.33 ps. Its trim search ended on code 31 in place of 32 on a plant without offset, where both codes lie within a step of zero, and the 0.75 ps of correction this leaves moves the tracking gear's dither.

`signoff sim signoff/ascilo.toml model --corner tt_1v20_25c` on commit 14dfaf6 gave `lock_time_us` 12.23 at N = 10 and 12.26 at N = 8, and the same run with `--at ndiv=8` gave 12.26. The same calculation on that run's two plants from an export of 3d0f30a gave 12.23 and 12.26. `signoff sim signoff/ascilo.toml flow` on commit 14dfaf6 closed with no routing violation, 0.0616 ns of setup slack and 0.0996 ns of hold slack, and 4.5701 mW of logic power (CI c408a6f: 0.0042 ns, 0.091 ns and 4.67 mW).

`signoff sim signoff/ascilo.toml loop --corner tt_1v20_25c` on commit 14dfaf6, which ran both N, gave `settle_run_settle_cycle` 30 at N = 10 and 28 at N = 8 on the loop bench's own plants (CI 3d0f30a: 36 and 51). The whole transistor acquisition at N = 10 from 161.4 ps of phase error settled at cycle 33 and was found locked at its check at cycle 60, in 597 s and 61,605 time points, where CI 3d0f30a settled at cycle 50 and ran 75 cycles in 733 s. The runs in lock start from the same state and read the same figures as CI 3d0f30a (4.31 ps and −63.88 dBc at N = 10, 3.46 ps and −58.24 dBc at N = 8), and the carry came at read cycle 22 as before.
