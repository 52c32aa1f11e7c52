# Loop figures at 100 and 200 steps a ring cycle

## What failed

The deterministic jitter of the settled loop at tt_1v20_25c, N = 10, read 18.99 ps at 100 steps a ring cycle and 26.10 ps at 200, against the plan's 1 ps agreement. The reference spur agreed (-38.93 dBc at both), and both runs locked, settled at cycles 25 and 26, and drew 1.50 mW.

## Cause

The injected fall moves by up to 6 ps between the two steps while injection pulls the phase in, since the window's sharp edges fall between time points. The tracker's bang-bang decisions then take different paths, and over the last 20 cycles the two runs hold different patterns of codes 112 and 113 (mean 112.95 against 112.55). The jitter read over 20 cycles is one sample of that pattern, so it follows the path as much as the step.

## Fix

None yet. A run at 200 steps takes 2673 s of one core under load (131153 time steps in the closed loop), twice the loop's budget, and cutting its cycles leaves no room to settle. CI keeps 100 steps, and the deterministic jitter row stays open with the 200-step figure as its best reading.

## Run

`ASCILO_LOOP_STEPS=100` and `=200`, `signoff sim signoff/ascilo.toml loop --corner tt_1v20_25c --at ndiv=10`, both on the circuits of commit a88bba5 with the tracker of that commit and trtol kept at 7 in the closed loop, run side by side.

## With the fraction units

The pair was run again on the tree of abcbdca, with the fraction units and the buffered sense
latch, at tt_1v20_25c, N = 10, side by side with six other loop runs on 8 cores.

| Steps a ring cycle | Deterministic jitter (ps) | Spur (dBc) | Settled at cycle | Output phase, last 20 cycles, peak to peak (ps) | Code, last 20 cycles, peak to peak (LSB) | Closed run (s, time steps) |
|---|---|---|---|---|---|---|
| 100 | 7.47 | -41.38 | 15 | 0.97 | 0.10 | 910, 66718 |
| 200 | 11.45 | -42.02 | 15 | 5.97 | 0.55 | 1624, 131840 |

The spur agrees within 1 dB and the jitter does not agree within 1 ps. Both runs settle at
cycle 15, but the 200-step run's effective code was still moving by half an LSB over its last
20 cycles, which the output's phase follows at about 7.3 ps / β an LSB, so the 20 cycles again
show one sample of the tracker's path. Both readings meet the 15 ps row. The row is read at 100
steps in the sign-off run until the loop bench reads it at 200 steps over 20 cycles in lock,
which `signoff/pending` lists.

## In the two-run form

The loop bench now reads the jitter and spur over 20 cycles of a run started in lock, from the
same settling run and calibration at either step. At tt_1v20_25c, N = 10, on the tree of
7b0ab3f, the run in lock read 12.61 ps and -38.14 dBc at 100 steps a ring cycle and 12.85 ps
and -37.58 dBc at 200, with the output's phase within 1.10 and 2.10 ps over the read cycles.
They agree within 1 ps and 1 dB, so the sign-off run keeps 100 steps
(`doc/notes/loop_simulator_settings.md`).

## From the same state in lock, 40 cycles

`make step-check` prepares the loop bench at tt_1v20_25c, N = 10, at 100 steps a ring cycle (the
shared search, map and trim search, the band's line, the zero-drift start and the settling run),
and reads the run in lock from that same state at 100 and at 200 steps, the two halves at once;
the whole acquisition and the across-temperature read are left out. On the tree of 7eeb181, with
the logic's crossing and the carry at read cycle 22 (100 steps) and 24 (200 steps):

| Steps a ring cycle | Deterministic jitter (ps) | Spur (dBc) | Early share | Code over the read cycles (LSB) | Output phase, peak to peak (ps) | Run in lock (s, time steps) |
|---|---|---|---|---|---|---|
| 100 | 5.57 | -64.26 | 0.47 | 88.000 to 88.100 | 5.33 | 532, 45503 |
| 200 | 4.09 | -53.35 | 1.00 | 88.001 down to 87.255 | 3.93 | 902, 90248 |

They do not agree within 1 ps and 1 dB, so by the check's rule the finer step serves. Part of the
cause is the ring's own frequency: at 200 steps its period reads about 0.03 % shorter
(`doc/notes/loop_simulator_settings.md`), so the zero-drift code found at 100 steps, 88.012, lies
0.40 LSB above the finer step's own, 87.608, and the finer run reads early on all 40 cycles while
the tracker walks its code down by 0.75 LSB. The 100-step run starts at its own zero-drift code
and reads both signs.

A third run, outside the check, prepared the band's line and the start at 200 steps as well
(`ASCILO_LOOP_STEPS=200 ASCILO_STEP_CHECK=200`, the same shared search, map and trim search). It
started at its own zero-drift code, 87.608, and still read early on 34 of 40 cycles, the code
walking from 87.55 to 87.26: 6.28 ps and -54.52 dBc, the carry at read cycle 23, 977 s and 90337
time steps in lock. Its jitter is within 1 ps of the 100-step run's, its spur 9.7 dB higher. At
200 steps the sense does not sit at its flip at the zero-drift code, since its trim is calibrated
at 50 steps (`doc/notes/loop_zero_drift_start.md`). Both spurs are more than 20 dB under the row's
-32 dBc. The sign-off run keeps 100 steps, which the budget needs (a run in lock at 200 steps
takes 1.7 to 1.8 times as long); the check's verdict stands open.
