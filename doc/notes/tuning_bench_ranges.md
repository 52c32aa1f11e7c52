# Tuning bench over the four ranges

## What failed

With the range select the tuning bench reads all 32 bands of every range at fine 0 and 127, 256 band runs where it ran 64. With the runs as they stood it took 628 s at tt_1v20_25c against 229 s for one range, 2.7 times as long, where the plan allows about 1.5 times.

## Cause

A band run costs its operating point, about 0.3 s, and about 380 time points at 4.5 ms each. The time points are set by the ring's start and read windows and by the error control of the integration, not by the step limit alone: 30 steps a cycle in place of 50 took 32 % fewer points but only 21 % less time.

## Attempts

Each was read on 16 band runs of range 2 at tt_1v20_25c (codes 0, 1, 2, 8, 16, 24, 30 and 31 at both fine ends) against the bench as it stood.

| Change | Time a run | Frequencies against the bench as it stood |
|---|---|---|
| 30 steps a cycle, same windows | 0.79 | 0.03 to 0.27 % low, unequal between a band's ends |
| start and read windows of 2.0 periods in place of 2.25 | 0.93 | 0.01 to 0.34 % high, unequal between a band's ends |
| held inputs from sources in place of kit buffers and tie cells | 0.71 | 0.004 to 0.007 % low at every code |
| as above, and each run paused at ph1's first rise after its last window | 0.56 | the same to 1e-5 % |

A change of 0.1 % between a band's ends moves its overlap by about 1.5 points, so the first two were dropped.

## Fix

Every run of the bench now holds its inputs from sources, since the 24 kit cells that held them took 29 % of each time step. A run pauses at ph1's first rise after its last window, which is the edge that closes the window's count, in place of running two whole periods past it; a run that has not paused ends four periods after its window. The windows, the steps and the fine-step and pushing runs are as before. The DNL bench shares the deck and gains the same.

## Runs

`signoff sim signoff/ascilo.toml tuning --corner tt_1v20_25c` on 850f304 (one range, as it stood) and on the working tree of the range select.
