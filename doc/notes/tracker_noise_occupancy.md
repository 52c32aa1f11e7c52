# Tracker bench: settled phase on one side of zero under decision noise

## What failed

With the fraction, the tracker bench's case at beta 0.45, needed code 63.40, start 3 LSB high, with 1.5 ps rms of decision noise, failed its settling test at N = 10: the phase error stayed negative on all of the last 100 cycles.

## Cause

The test read a settled loop as one whose phase error takes both signs in the last 100 cycles. The integer modulator's dither swung the phase by 7.4 ps, so it always crossed zero. With fraction steps the swing is 1.05 ps, less than the noise, and the tracking gear's 1/128 LSB a cycle moves the mean slowly, so the phase sat 0.27 ps below zero while the noisy signs balanced.

## Fix

For the cases with decision noise the test now asks for a mean phase error within 0.7 times the noise's rms over the last 100 cycles, besides the mean code within 1 LSB. The cases without noise keep the test of both signs.

## Runs

`tests/cases/tracker_tb.sv` at N = 10 and 8 (`python3 -m pytest -q tests/test_tracker.py`): the mean phase of the four noise cases lies between -0.33 and 0.29 ps, and all 54 cases pass at both N.
