# Tracker: a plain first-order modulator swung the phase by two LSBs

## What failed

With a plain first-order sigma-delta modulator (the residue integrates without loss), the closed-loop logic test at beta = 0.25 gave a tracking swing of 14.7 to 15.3 ps peak to peak when the needed code was 52.01, and 9.6 to 10.6 ps when it was 75.5. The tracker's share of the deterministic jitter budget is 9 ps.

## Cause

Injection removes a fraction beta of the phase error every reference cycle, so the ring forgets the slow ramp of the modulator's residue and keeps only its steps. Each wrap of the residue then reaches the phase as a whole LSB of drift, 7.4 ps. When the integrated code dithers across an integer, the modulator emits rare single codes on both sides (51 and 53 around 52), and the phase collects one such step in each direction, twice an LSB's drift.

## Fix

The residue leaks by 11/16 each cycle, close to 1 − beta at the designed beta of 0.3. The modulator's error is then shaped by the same first-order leak as the ring's phase, the phase error follows the residue, and the swing stays near one LSB's drift. The worst swing in the same test is now 7.40 ps at beta 0.25 and at 0.45, and 7.57 ps over 1000 cycles at beta 0.25 to 0.45.

## Run

The self-checking logic test (tests/cases/tracker_tb.sv, run by tests/test_tracker.py) against a scratch copy of the tracker with the leak removed; 11 of its 47 checks failed.
