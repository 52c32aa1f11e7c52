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

## Every part at the finer step

The check now compares the sign-off run's own loop bench with a run in which every part is
taken at 200 steps a ring cycle. `make step-check` runs the two at once at tt_1v20_25c, N = 10.
The first run is the sign-off run's, with `ASCILO_STEP_CHECK` unset. It takes the preset search,
the injection map, the trim search in steady injection and the sense reads at 50 steps a ring
cycle, the loop's own short runs (the detuned read at the operating codes, the band's line and
the zero-drift start) and the run in lock at 100, and then the whole acquisition. The second run
has `ASCILO_STEP_CHECK=200`, which puts every one of those parts at 200 steps a ring cycle and
leaves out the acquisition. The acquisition runs after the run in lock and feeds none of its
figures, so the 40 read cycles of the two runs are read in the same way. The comparison refuses
two logs that share a step in any part. The setting replaces `ASCILO_LOOP_STEPS` of the
sections above, which moved only the loop's own runs.

On the tree of 5d6b1a8 (sim 5d6b1a8, `make step-check`) the sign-off run read exactly the
figures of CI 6e4a7d3, and the two runs do not agree:

| Figure | Sign-off steps (50, 100) | 200 steps in every part |
|---|---|---|
| Preset codes, coarse and fine | 10, 89 | 10, 87 |
| Injection map, stable offset (ps), beta, hold (ps) | 214.60, 0.3988, 38.09 | 212.25, 0.3957, 36.65 |
| Calibrated trim, flip level (ps) | 20, 0.08 | 19, 0.35 |
| Sense offset at fine 10 and 117 (ps) | -1.46, 0.97 | -1.33, 1.02 |
| Zero-drift code, plant code | 88.012, 88.080 | 87.566, 87.625 |
| Deterministic jitter (ps) | 4.31 | 10.80 |
| Spur (dBc) | -63.88 | -54.47 |
| Early share over the read cycles | 0.50 | 0.70 |
| Code over the read cycles, mean and peak to peak (LSB) | 88.025, 0.104 | 87.369, 0.451 |
| Output phase, peak to peak (ps) | 4.49 | 10.20 |
| Carry, read cycle | 22 | 22 |
| Held, power (mW) | yes, 2.035 | yes, 2.034 |
| Run in lock (s, time points) | 412, 45486 | 701, 90319 |
| Whole bench (s of one core, time points) | 1378, 149607 | 1741, 243022 |

The jitter differs by 6.49 ps and the spur by 9.41 dB, so by the check's rule the finer step
serves. The finer run meets the 15 ps and -32 dBc rows and misses the 8 ps stretch.

The finer run started at 87.6, the fraction step nearest its own zero-drift code, with its own
trim, and still read early on 28 of the 40 read cycles, 29 decisions in a row from the fifth
reference edge. The tracker walked its code down to 87.4 in the tracking gear. After the carry,
the 24th early decision in a row took it one gear back up, and that gear's quarter-LSB kick and
doubled step took the applied code to 87.1 for five cycles, until the sense read late and the
tracking gear brought the code back to 87.4. The output's phase stayed within 1.4 ps before the
dip and rose by 9 ps in it. The sign-off run read both signs from the start and stayed within
0.1 LSB. At 200 steps a ring cycle the sense therefore does not sit at its flip at the
zero-drift code, even with every part at that step.

The parts of the finer run took, in seconds of one core on 8 cores shared with other runs:
59 for the preset search, 99 for the map, 393 for the trim search (three runs in steady injection
against two), 356 for the sense reads, 136 for the loop's own short runs and 701 for the run in
lock, against 28, 36, 120, 128, 61 and 412 for the sign-off run's, whose acquisition took 582.
The sign-off run took 23 minutes and the finer run 29, side by side.
