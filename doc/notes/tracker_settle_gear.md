# Tracker: a halving gear alone settled too slowly at beta = 0.25

## What failed

With a settle increment of 1/2 LSB that halves at every sign change down to the tracking increment, and no proportional path, a start 3 LSB off with a 100 ps phase error took up to 57 reference cycles to bring the phase error inside ±10 ps for good at beta = 0.25. The target is about 40 cycles.

## Cause

The sign carries the phase error, which lags the code by about 1/beta cycles, four at beta = 0.25. The initial phase error first drives the code the wrong way, and the relay loop of integrator and lagging phase overshoots at each reversal, so every gear costs a full slow oscillation.

## Fix

While the settle gear is on, a kick of 1/4 LSB against the sign is added to the modulator's input. It acts on the phase at once and damps the relay loop, and it ends with the settle gear, so tracking is not affected. The worst settling in the logic test is now 32 cycles at beta = 0.25 and 19 at beta = 0.45.

## Run

The self-checking logic test (tests/cases/tracker_tb.sv) with the tracker's PROP_SETTLE parameter set to 0 in a scratch copy of the test bench; 9 settling checks failed, the worst at 57 cycles.
