# Ring stuck in a low-swing mode at the lowest bands

## What failed

With starve devices of 0.26 µm length and widths of 12 to 16 µm, the ring at coarse codes 0 to 2 oscillated with its nodes swinging only between about 0.05 V and 0.6 V. The own buffer then stayed low, so the tuning deck measured no frequency at those codes at the typical and fast corners.

## Cause

At the lowest bands the starve devices ran in weak inversion. Each stage's inverter devices then both conduct over a wide input range, and the stage acts as a transconductor whose output never reaches the rails. Making the pull-up stronger only moved the swing.

## Fix

The starve devices are now 0.5 µm long and narrower (20 µm and 10 µm), so they stay in strong inversion at the lowest band, and the pull-up mirror is twice the pull-down. Every band at all three corners then swings from about 0.05 V to at least 1.0 V.

## Run

Scratch decks of the ring core at coarse 0, 8 and 31, fine 0, at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c, before the first tuning run of the final sizes.
