# Fifty closed cycles left the slow corner at 800 MHz unsettled

## What failed

With the capture hold the loop settled at cycles 9 to 18 in five of the six loop runs, so the closed loop was cut from 65 to 50 reference cycles to bring a run nearer its 15 minutes. In the next sign-off run the slow corner at N = 8 read settled at cycle 32 and was not locked, and tt at N = 8 read settled at cycle 20 against 9 before.

## Cause

The settling test compares every cycle with the run's own final means, the code's over its last 10 cycles and the output phase's over its last 20. With 15 fewer cycles those means come from the slow swing's other half, so earlier cycles fall outside the band around them. The runs are the same up to cycle 50.

## Fix

The closed loop runs 65 cycles again, and the loop's run time stays open.

## Runs

`signoff run signoff/ascilo.toml` on a clean clone of commit a206f62, stopped after the loop, model, tuning, DNL and logic benches and four of the six injection runs had finished; and `signoff sim signoff/ascilo.toml loop --corner NAME --at ndiv=N` at 65 cycles on the same circuits.
