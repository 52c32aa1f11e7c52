# Loop bench in two runs

The loop bench now runs the specification's two-run form at every corner and N. The tracker
and the fraction decoder settle around the cycle plant in Icarus, from the preset codes 2 LSB
off and 170 ps late. The plant is fitted to the bench's own block runs at the corner: the
operating band measured at the closed run's step, and β, hold, reach and the flip from the
injection bench's single injections. The transistors then start in lock from the settled codes
and the tracker's registers (`+held=1` in the d_cosim wrapper). Three attempts failed on the way.

## The reference chain's first edge

In the first version the transistors injected at the first reference edge of the run. At
ff_1v26_m40c, N = 10, the first injection fell where it was aimed, 177.7 ps after its edge, and
the second 300.7 ps after it. The phase took ten cycles to return, and the deterministic jitter
read 107.88 ps (`signoff sim`, loop bench of the tree before 7b0ab3f).

Cause: the delay line takes its first rising edge after idling about 130 ps slower than the
next ones. In a free run at ff_1v26_m40c, `ref_late` rose 480 ps after `ref_clk` on the first
edge and 352 ps on the later ones, so `edge` came 917.7 and 778.8 ps after the reference. The
window's `arm` and `reach` stay within 2 ps of their places against `edge` on both. The bench
had aimed the second edge with the first edge's delay.

Fix: the run in lock starts with one reference edge at which injection is held off, and the
ring's phase is aimed at the second edge with the delay of later edges, read from the free run
that also measures the operating band.

## The flip in steady state

With the first edge held off, the sense flop read late on all 20 cycles at ff_1v26_m40c with
N = 10 and at tt_1v20_25c with N = 8, and the code walked up at the tracking gear's rate.

Cause: single injections, each from a state that has not injected for a long time, place the
flip 10 to 25 ps later in the injected fall's time after its edge than the loop holds it in
steady state. The whole acquisition at tt_1v20_25c, N = 10, held the injected fall 171 to 180 ps
after its edge, where single injections flip at about 201 ps. The correction left at the flip in
steady state is then larger than the injection bench reads: 14.43 against 7.61 ps at
tt_1v20_25c, 18.00 against 14.44 ps at ss_1v14_125c, 7.64 against 4.99 ps at ff_1v26_m40c,
21.42 against 17.72 ps at tt_1v20_25c with N = 8, 7.59 against 6.57 ps at ss_1v14_125c with
N = 8, and 16.15 against -4.14 ps at ff_1v26_m40c with N = 8. The cause of the difference was
not found. The chain's edges are not it, as above.

Fix: a run in lock of five injected cycles reads the sense flop's race, the time between its two
first-fall stages, which falls through its level at the flip. With the race's slope against the
ring's phase from the map, its last two cycles place the flip in steady state. The settling run
is repeated with that flip, and the run in lock that the figures come from starts there.

## The start phase

The first run in lock with the steady flip started at the phase that the plant's final error
gives about the map's flip. At tt_1v20_25c the injected fall then moved from 198.6 to 176.4 ps
after its edge over the read cycles, and the deterministic jitter read 26.49 ps.

Fix: the run starts at the injected fall's time in the five-cycle run moved to the flip along
the race, and three injected cycles ahead of the read cycles take up what is left. At
tt_1v20_25c the first read cycle's fall then sat at 178.52 ps and the last 20 cycles' at 177.32 ps,
with the output's phase within 1.10 ps.

## What stays open

The whole acquisition at tt_1v20_25c and N = 8 in CI 1034760 settled at code 74.83 with
about 7 ps of correction a cycle and read 8.97 ps of deterministic jitter. The run in lock at
the same band settles at code 76.83 with about 21 ps and reads 19.86 ps, and both show both
signs. So the loop's lock point depends on the way it came, which the senseflop bench cannot
show while it decides from one starting state (`senseflop_hysteresis_case`). Where the run
in lock reads one sign over its 20 cycles, the code lies within a few tenths of an LSB of the
flip (the race stays within 0.6 ps of its level at ss_1v14_125c) except at ff_1v26_m40c with
N = 8, where the map has a second, weak stable point and the race stayed 5 ps off.

## Runs

`signoff sim signoff/ascilo.toml loop --corner NAME --at ndiv=N` from separate work trees of
the tree of 7b0ab3f and the steps before it, up to seven at once on 8 cores.

The short run in lock that placed the sense's steady flip from its race was later replaced by
the calibration's search in steady injection at the operating codes, and the run in lock now
starts at the calibrated trim's flip (`doc/notes/sense_calibration_steady.md`).
