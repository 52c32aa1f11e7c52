# Logic bench cases built for range 2 after the range search

The first run of `python3 bench/logic.py` on the sequencer with the range search, before the
bench was changed for it (uncommitted, on top of commit 850f304), failed 19 cases.

On the typical plant the count at range 2 and code 16 reads 1.209 GHz, so the sequencer picks
range 1 at N = 10 and range 0 at N = 8, and every cold start now searches there. Two kinds of
case still assumed range 2:

- `wide_step` and `near_band_end` raised or scaled the bands around the band that range 2 would
  search, so the search in range 1 or 0 never met the step and never tried a neighbour band.
- The calibration cases (all 16 of them) computed the plant's zero-drift code from range 2's
  band table, so the code moved to read 269 LSB (N = 10) and 533 LSB (N = 8) away from it.

Fix: the testbench computes the zero-drift code and the drift of one LSB from the band in the
range in use, through the plant's own band function. `wide_step` and `near_band_end` build
their plants in the range that the sequencer picks (`search_range` in the bench, which refuses
a plant that one count more or less would move to another range), and the band cases check
that the search ran in that range. The run after the fix gave `failures = 0` (sim ac7c7f3,
`python3 bench/logic.py`), as did `signoff sim signoff/ascilo.toml logic` on commit c0d4753.
