# Loop bench over its core-minute budget

## What fails

With the injection bench's work done once inside the loop bench, the read window of 40 cycles
at N = 10 and the carry, the loop bench's six runs took 117.5 core-minutes against the
architecture's 90 (sims 7eeb181, `signoff sim signoff/ascilo.toml loop --corner NAME --at
ndiv=N` on the tree of 7eeb181, four at once on 8 cores shared with other work). The longest run,
tt_1v20_25c with N = 10, took 39 minutes of one core against about 35, because with the logic's
crossing its whole acquisition settled at cycle 50 and ran 75 cycles (903 s) where the logic
before the merge settled at cycle 18 and ran 40 (529 s).

| Part, seconds of one core | tt, N = 10 | ss, N = 10 | ff, N = 10 | tt, N = 8 | ss, N = 8 | ff, N = 8 |
|---|---|---|---|---|---|---|
| preset search | 29 | 49 | 45 | 36 | 33 | 36 |
| injection map | 44 | 38 | 51 | 46 | 49 | 37 |
| trim search in steady injection | 146 | 194 | 253 | 177 | 229 | 299 |
| sense reads at fine 10 and 117 | 176 | 165 | 213 | 162 | 157 | 156 |
| across temperature | 352 | | | | | |
| loop's own short runs: detuned read at the operating codes, the band's line, the start | 130 | 92 | 99 | 80 | 62 | 92 |
| run in lock, 44 cycles at N = 10 and 24 at N = 8 | 570 | 534 | 524 | 257 | 256 | 281 |
| whole acquisition | 903 | | | | | |
| run | 2351 | 1071 | 1186 | 758 | 785 | 899 |

On the same machine the two benches before this change took 601 + 401 s at ss_1v14_125c,
N = 8, against 785 s now, and 1194 + 751 s at tt_1v20_25c, N = 10 (sims of 4443c7e).

## Cause

The injection bench's work, about 48 core-minutes in CI 14eef1d, is now run once, which removed
about 35 core-minutes of repeated search, map and trim search from the loop bench. Twenty more
read cycles at N = 10 add about 4 minutes to each of three runs. The trim search and the sense
reads are steady-injection runs of 4 to 6 cycles each at 50 steps a ring cycle, and most of a run
in lock is device evaluation: its 45,500 time points take 3.6 Newton iterations each.

## Tried

- The coarse code and the trim, which the run in lock and the acquisition never change, come from
  tie cells in place of the logic's kit buffers. Two runs of three read cycles each way, at the
  same time from the same prepared state at ss_1v14_125c N = 8: 65.5 and 68.3 s against 75.7 and
  70.8 s of transient, with the same 6331 time points; the deterministic jitter moved by 0.005 ps.
- KLU in place of ngspice's sparse solver stops at once: it cannot take the `.ic` of the saved
  state (a node that is not in its matrix). The benches have since run KLU with that node, the
  coarse DAC's `rt`, left out of every saved state, at about the sparse solver's time on the
  schematic blocks (the note on KLU in the benches).
- Timing on this machine varies by up to 18 % between two identical runs started together, so
  only differences seen in both orders are counted.

## What stays open

Meeting 90 core-minutes needs fewer steady-injection runs or fewer cycles in them, which moves
the trim and the sense reads (their races still move by 0.2 to 0.4 ps a cycle at the end of a run,
`doc/notes/loop_zero_drift_start.md`), or the across-temperature read or the whole acquisition
out of the sign-off run. The across-temperature read has since moved to the injection bench
(`make temperature-offset`), and the trim of the runs in lock came back onto the logic's kit
buffers, as the product drives it.

In CI c408a6f the loop bench took 114 core-minutes, its longest run 35.4 minutes, and the IP's
sign-off run 246 against the plan's 190, with every other bench 10 to 30 % slower than in CI
14eef1d on the same work and the flow at 14 minutes with the crossing's flops. `.ci/run` took
267 core-minutes by the processor time of its processes, about 134 minutes on 2 cores, past CI's
120. This is the first recorded attempt at the budget with the 40 read cycles.

## Second attempt: the trim search aims by a secant

The trim search aimed every run from the free runs' line, a race change of 0.49 to 0.64 ps a
trim code. In steady injection the race moves less: at ff_1v26_m40c and N = 8 it moved 0.33 ps
a code, and the search visited codes 21, 18, 16, 15, 13 and 14, a free run and four injected
cycles each. Once two codes have been read in steady injection, the search now aims from the
secant through their races, where that lies between a quarter and twice the line's step. The
flip itself is found as before, between two neighbouring codes read on either side.

| Run | Codes visited | Bench (s) | Figures |
|---|---|---|---|
| ff_1v26_m40c, N = 8, 2ecff2f | 21, 18, 16, 15, 13, 14 | 731 | trim 14, sense_offset_ps -2.55 and -1.95, 7.33 ps, -52.96 dBc |
| ff_1v26_m40c, N = 8, secant | 21, 18, 14, 15 | 605 | trim 14, sense_offset_ps -1.47 and -0.92, 7.36 ps, -52.96 dBc |
| ff_1v26_m40c, N = 10, secant | 16, 15, 14 | 887 | the same as CI c408a6f |
| ss_1v14_125c, N = 10, secant | | 776 | the same as CI c408a6f |
| tt_1v20_25c, N = 8, secant | | 570 | the same as CI c408a6f |
| ss_1v14_125c, N = 8, 2ecff2f | 35, 27, 25, 26 | 591 | the same as CI c408a6f |

At ff_1v26_m40c and N = 8 the flip's two codes were read from other starting phases, so the
flip level moved from -0.07 to -0.48 ps and the correction left at fine 10 and 117 with it. The
runs are `signoff sim signoff/ascilo.toml loop --corner NAME --at ndiv=N`, two to four at once on
this machine with other benches beside them. The tuning and DNL benches and the flow were cut in
the same attempt (`doc/notes/tuning_bench_time.md`, `doc/notes/flow_run_time.md`); the model and
agreement benches were not, as no cut tried kept their figures (`doc/notes/model_bench_time.md`).

In CI 3d0f30a, with the secant, the tuning bench's single session and the flow stopped at its
final report, the IP's sign-off run took 211 core-minutes against 190 and `.ci/run` 227 against
220. The loop bench took 100 (runs in lock 37, the whole acquisition 12, the rest of its runs 51),
the agreement bench 20, the model 19, the DNL bench 18, the tuning bench 14, the flow 10, the bias
bench 7 and the three faults 22. The acquisition at tt_1v20_25c N = 10 still settled at cycle 50.

## Third attempt: the settle gear waits for its moves

The whole acquisition at tt_1v20_25c N = 10 ran 75 cycles because the settle gear acted on signs
decided on codes the ring had not yet taken, about four reference periods behind across the
crossing, and rang for 50 cycles. The tracker now takes no settle-gear sign while its last move is
open (`doc/notes/tracker_move_latency.md`), and the acquisition settled at cycle 33 and ran 60
cycles in CI 6e4a7d3.

In that run the IP's sign-off run took 239 core-minutes and `.ci/run` 257, against 211 and 227
in CI 3d0f30a. Bench for bench the same work ran 10 to 15 % slower: the runs in lock at
ff_1v26_m40c N = 10 took 619 s against 542 s with the same 45,500 time points, the model bench
23 against 19 core-minutes, the DNL bench 20 against 18. The acquisition took 722 s for 60 cycles
against 733 s for 75. The budget is missed after three recorded attempts; the best run is CI
3d0f30a. What is left in the loop bench is the runs the rows need (40 and 20 read cycles at
100 steps a ring cycle), the trim search and sense reads in steady injection, and the whole
acquisition, which the plan keeps while it fits.

CI 080f83a, on the same design with only the records changed, read every figure as CI 6e4a7d3 and took 225 core-minutes for the IP's sign-off run (loop 109, agreement 23, model 21, dnl 17, tuning 13, flow 12, bias 8, faults 22) and 241 for `.ci/run`, in 44.9 minutes on 8 cores.

## CI 23d9ec9

On the design with the divider's outputs from its z nodes, KLU in every deck but the noise
analyses, the drawn core signed off on its merged netlist and the loop bench's held-code gate,
`.ci/run` on a clean clone took 186 core-minutes and the IP's sign-off run 180, inside the plan's
220 and 190, and the loop bench 81 against its 90. None of the changes saves time on the
schematic blocks: KLU gained nothing there (sims c19ffd3), and the loop bench's decks were the
same apart from six inverters in the divider. Every bench ran 20 to 30 % faster than in CI 6e4a7d3
(tuning 12 against 16, dnl 15 against 20, model 16 against 23, agreement 17 against 22, loop 81
against 111), so the margin comes from the machine, and at CI 6e4a7d3's speed the same work would
take about 240. The drawn core in the loop is expected at about 352 (`doc/notes/drawn_core_cost.md`),
which `signoff/pending` holds as `drawn_core_budget`.
