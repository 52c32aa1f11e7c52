# Loop runs cut by the bench's time-out

## What failed

In the release run of 674ef41 the loop bench at ss_1v14_125c and ff_1v26_m40c with N = 10 had
not finished after the 60 minutes that `signoff/ascilo.toml` allowed it, so `lock_corners`,
`det_jitter` and `ref_spur` had no value at those corners. The run shared the 8 cores with
other simulations, up to 16 processes at once.

## Cause

The bench had grown since the time-out was set. It now runs a fallback run of 11 reference
cycles before the closed loop, and at ss_1v14_125c the closed loop goes on to 75 cycles. Under
that load a time step took up to about 40 ms, so the four runs that finished took 47 to 58
minutes, and the two longest did not.

## Fix

The time-out is 100 minutes. It bounds a hung run, while the run's length is bounded by its
cycle count. The run time itself stays an open item (`loop_run_time` in `signoff/pending`).
