# Tuning and DNL benches over their core-minutes

## What failed

In CI c408a6f the tuning bench took 16 core-minutes at three corners against the plan's 12, the
fault that moves fine bit 6 onto ph1, which reruns the tuning bench for the fine step row, 18,
and the DNL bench 20 for its ten samples against 17.

## Cause

Each group of runs started its own ngspice process, which reads the kit's cell library again,
and every operating point first tried the direct solution, which fails after 100 iterations
at every code before gmin stepping finds the point. The fine steps' later pairs waited as long
after their jump as the run's first code after the start.

## Fix

The tuning bench's runs at the corner's supply share one ngspice session, and the runs at the
two other supplies keep a process each. Every operating point goes straight to gmin stepping
(`option noopiter`); the DNL figures below did not move with it. The first code of a later pair
waits 20 periods after its jump in place of 30, about 15 periods of the lowest band past the
bias lines' settling after a jump. The DNL bench shares the deck's options.

A first version also ended each run 1.5 periods after its last window, taken from the lowest
band. At the top band the ring runs up to 1.6 periods of its band's fastest frequency, and a
DNL sample at code 31 ended before the edge that closes its window, so runs end 2 periods
after their last window again. A DNL bench at 40 steps a cycle was left out with it.

## Runs

`signoff sim signoff/ascilo.toml tuning --corner NAME` and `dnl --samples 3`, on the trees of
2ecff2f (before) and of the change, with other benches on the machine.

| Bench | Before (s) | After (s) | Figures |
|---|---|---|---|
| tuning, tt_1v20_25c | 286 | 225 | the same, but fine_step_max_pct 0.0731 against 0.0736 |
| tuning, ss_1v14_125c | 229 | 202 | the same (first version) |
| dnl, three samples at tt_1v20_25c | 99 to 207 | 86 to 88 | the same, dnl_max_lsb 0.3488 to 0.3558, dnl_min_lsb -0.4054 to -0.3954 |
