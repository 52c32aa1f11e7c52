# Loop figures at 100 and 200 steps a ring cycle

## What failed

The deterministic jitter of the settled loop at tt_1v20_25c, N = 10, read 18.99 ps at 100 steps a ring cycle and 26.10 ps at 200, against the plan's 1 ps agreement. The reference spur agreed (-38.93 dBc at both), and both runs locked, settled at cycles 25 and 26, and drew 1.50 mW.

## Cause

The injected fall moves by up to 6 ps between the two steps while injection pulls the phase in, since the window's sharp edges fall between time points. The tracker's bang-bang decisions then take different paths, and over the last 20 cycles the two runs hold different patterns of codes 112 and 113 (mean 112.95 against 112.55). The jitter read over 20 cycles is one sample of that pattern, so it follows the path as much as the step.

## Fix

None yet. A run at 200 steps takes 2673 s of one core under load (131153 time steps in the closed loop), twice the loop's budget, and cutting its cycles leaves no room to settle. CI keeps 100 steps, and the deterministic jitter row stays open with the 200-step figure as its best reading.

## Run

`ASCILO_LOOP_STEPS=100` and `=200`, `signoff sim signoff/ascilo.toml loop --corner tt_1v20_25c --at ndiv=10`, both on the circuits of commit a88bba5 with the tracker of that commit and trtol kept at 7 in the closed loop, run side by side.
