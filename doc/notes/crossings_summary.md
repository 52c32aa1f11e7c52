# Crossings summary without figures

## What failed

`python3 bench/crossings.py --bench tuning --bench bias` on cd77246 ran all eight cases with exit 0 and wrote a summary with no figure in it.

## Cause

The script read figures as lines of `name = value` in signoff's output, which prints one summary line of `name=value` pairs per run, cut short after a few figures. A run that printed no figure was counted as passed.

## Fix

The script reads signoff's summary line and every `name = value` line that a command bench writes to its own log in the run folder, and counts a run without figures as failed. The summary of the cd77246 runs was written again from their run folders with the fixed reader, and the crossings document takes its figures from it.
