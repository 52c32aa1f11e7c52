# ascilo

ascilo is an injection-locked ring clock multiplier for the PHY of a wide stacked-memory
interface, one instance per channel, on IHP SG13G2 at 1.2 V. It takes a 100 MHz reference and
delivers 1.0 GHz (N = 10) or 800 MHz (N = 8).

A three-stage current-starved ring is tuned in coarse bands by a 5-bit feedback current-output
DAC and in fine steps by a 7-bit bank of switched MOS loads on ph2. A counting loop sets both
codes from reset. Once per reference cycle the delayed reference edge drives a weak reference
branch in the ring's injection stage, inside a short window, and pulls a fraction β of the
ring's phase error back. A replica of the injection stage, fed by the same ring node but never
injected, shows where the ring's own edge would have fallen. The sense flop compares the two,
so it reads the sign of the correction that injection has just made, and reports whether the
fall lay within the window's reach. The tracker integrates that sign into the fine code through
a first-order sigma-delta modulator, so a drifting ring never needs a growing correction.

```
 ref_in ─► reference_receiver ─► ref_clk ─┬─────────────────────────────────► logic clock
                                          └─► delay_line ─► injection_pulse ─► win, edge, arm, reach
                                               ▲ d[4:0]        ▲ inj_en, nbias    │
                                                                                  ▼
   c[4:0] ─► coarse_dac ─► nbias ─► ring (3 stages, injection stage, replica) ─► ph2 ─► output_buffer ─► clk_out
   f[6:0] ─► fine_bank ──► ph2        │ inj, own       ▲ t[4:0]       │ ph0
                                      ▼                               ▼
        sense_flop (armed by arm) ─► early, hit          divider (TSPC Johnson, /8 or /10) ─► js[4:0], div
                                      │                               │
            logic (SystemVerilog): sequencer, counter, tracker and modulator, lock detector, registers
```

## Results

Every figure below comes from the schematic with estimated wire loads, or from the phase-domain
model where it says so, except the drawn core's own rows. Corners are tt_1v20_25c (typical),
ss_1v14_125c (slow, 1.14 V, 125 C) and ff_1v26_m40c (fast, 1.26 V, -40 C). Each figure names
its run. *Release* is `signoff run signoff/ascilo.toml --release` on a clean clone of commit
674ef41, which runs every bench of the ordinary sign-off run and judges the release bars as
well. *Sim* is `signoff sim signoff/ascilo.toml BENCH --corner NAME` with the circuits of that
commit and the bench of the commit named (the loop bench of 0c3cef5 is the one 674ef41 holds). *Core* is `signoff run signoff/ring_core.toml` on a clean clone of commit b0fa98f, which
ended SIGNOFF PASS in 1100 s. *CI* is `.ci/run` on a clean clone of commit 4add860 with an
empty HOME, whose sign-off run of the IP ended SIGNOFF OPEN with only rows of
`signoff/pending` failing.

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | 0.634 | 0.660 | 0.645 | at most 0.75 (plan 0.71) | schematic, tuning, release |
| Highest frequency (GHz) | 1.598 | 1.309 | 1.877 | at least 1.0 (plan 1.25) | schematic, tuning, release |
| Least band overlap (%) | 29.0 | 21.2 | 35.2 | at least 5 | schematic, tuning, release |
| Largest fine step (%) | 0.073 | 0.058 | 0.089 | at most 0.1 (plan 0.085) | schematic, tuning, release |
| Coarse DAC DNL, 10 mismatch samples (LSB) | -0.43 to 0.40 | | | within ±0.8 | schematic, dnl, release |
| Ring settling after a coarse step (ns) | 16.8 | 23.4 | 12.9 | at most 100 | schematic, bias, release |
| Reference start from a supply ramp (µs) | 0.034 | 0.048 | 0.017 | at most 1 | schematic, bias, release |
| Highest frequency of the drawn core alone (GHz) | 1.260 | 1.035 | 1.488 | at least 1.0 | extracted layout, core |
| Lowest frequency of the drawn core alone (GHz) | 0.505 | 0.517 | 0.530 | | extracted layout, core |
| Lock, 1.0 GHz | locked | locked | locked | locked | schematic, loop, CI |
| Lock, 800 MHz | locked | locked | locked | locked | schematic, loop, release |
| Settled at cycle, 1.0 / 0.8 GHz | 15 / 9 | 51 / 18 | 12 / 9 | | schematic, loop, CI |
| Closed cycles run, 1.0 / 0.8 GHz | 65 / 65 | 75 / 65 | 65 / 65 | | schematic, loop, CI |
| Deterministic jitter, 1.0 GHz (ps) | 16.84 | 16.02 | 20.13 | at most 15 | schematic, loop, CI |
| Deterministic jitter, 800 MHz (ps) | 21.53 | 13.89 | 22.53 | at most 15 | schematic, loop, release |
| Reference spur, 1.0 GHz (dBc) | -45.88 | -42.67 | -36.88 | at most -32 | schematic, loop, CI |
| Reference spur, 800 MHz (dBc) | -37.27 | -41.82 | -36.08 | at most -32 | schematic, loop, release |
| Power of the analog blocks, 1.0 / 0.8 GHz (mW) | 1.98 / 1.73 | 1.88 / 1.62 | 2.24 / 1.96 | at most 10 at tt | schematic, loop, CI |
| Fallback deterministic jitter, 1.0 / 0.8 GHz (ps) | 0.66 / 1.10 | 0.41 / 0.98 | 0.99 / 1.54 | | schematic, loop in fallback, sim of 0c3cef5 |
| Fallback spur, 1.0 / 0.8 GHz (dBc) | -67.21 / -70.36 | -69.51 / -64.39 | -62.36 / -57.27 | | schematic, loop in fallback, sim of 0c3cef5 |
| Fallback power of the analog blocks, 1.0 / 0.8 GHz (mW) | 1.98 / 1.72 | 1.88 / 1.62 | 2.24 / 1.95 | | schematic, loop in fallback, sim of 0c3cef5 |
| Injection strength β, 1.0 / 0.8 GHz | 0.429 / 0.445 | 0.308 / 0.395 | 0.422 / 0.321 | 0.25 to 0.45 | schematic, injection, release |
| Hold, weaker side, 1.0 / 0.8 GHz (ps) | 36.9 / 46.4 | 37.4 / 34.4 | 33.1 / 32.3 | at least 40 | schematic, injection, release |
| Correction left at the trimmed decision, 1.0 GHz (ps) | 7.07, 7.71 | 9.00, 7.87 | 5.22, 4.21 | within ±1 | schematic, injection at fine 10 and 117, release |
| Correction left at the trimmed decision, 800 MHz (ps) | 14.36, 13.96 | 11.26, 11.73 | -1.36, 1.42 | within ±1 | schematic, injection at fine 10 and 117, release |
| Integrated jitter, 10 kHz to 40 MHz (ps rms) | 4.79 | 5.13 | 5.40 | at most 6 | model estimate, model, release |
| Period jitter in fallback (ps rms) | 0.95 | 0.76 | 1.13 | at most 4 | model estimate, model, release |
| Tracking bandwidth (MHz) | 8.16 | 5.57 | 8.28 | at most 10 | model, model, release |
| Cold-start lock time (µs) | 8.97 | 9.61 | 8.97 | at most 20 | model with the RTL in Icarus, release |
| Integrated jitter at 800 MHz (ps rms) | 5.66 | 5.40 | 27.51 | at most 6 | model estimate, model, sim of 7f83a1e |
| Period jitter in fallback at 800 MHz (ps rms) | 1.44 | 1.17 | 1.61 | at most 4 | model estimate, model, sim of 7f83a1e |
| Tracking bandwidth at 800 MHz (MHz) | 8.78 | 7.31 | 1.38 | at most 10 | model, model, sim of 7f83a1e |
| Cold-start lock time at 800 MHz (µs) | 9.64 | 9.64 | not given | at most 20 | model with the RTL in Icarus, sim of 7f83a1e |
| Agreement, reference phase step (%) | 4.50 | 4.33 | 7.68 | at most 20 | model against schematic, agreement, release |
| Agreement, control-word step (%) | 4.86 | 4.66 | 5.73 | at most 20 | model against schematic, agreement, release |
| Logic bench failures, unknowns after reset | 0, 0 | | | 0, 0 | RTL in Icarus, logic, release |
| Routing violations of the logic | 0 | | | 0 | routed logic, flow, release |
| Worst setup and hold slack, slow and fast Liberty, 5 % derate (ns) | 0.197, 0.133 | | | at least 0, 0 | routed logic, flow, release |
| Power of the routed logic (mW) | 2.97 | | | at most 1 (stretch) | routed logic, flow, release |
| Power of the IP, analog blocks and logic (mW) | 4.95 | | | at most 10 | loop and flow, release |

Random jitter is an estimate from device noise and simulated sensitivities, never the jitter of
a noiseless run. The fallback rows hold the preset codes and trim with injection off for 11
reference cycles with the reference running, and read the last 10, so they show the
deterministic part alone. The constant-gm reference is 24 copies in parallel for its noise, so
the DAC and bias draw about 0.57 mW against the plan's 0.4 mW. The routed logic draws 2.97 mW
against the plan's 0.5 mW, because its 286 flops draw about 1.5 mW from their clock pins alone
(`doc/notes/flow_clock_power.md`).

The loop bench runs 65 reference cycles at 100 steps a ring cycle, and goes on in steps of five
cycles up to 80 while the loop is not yet locked, which the slow corner needs at 1.0 GHz. A run
that stopped at its first lock read the settle gear's tail as jitter
(`doc/notes/loop_early_stop.md`). In the CI run, eight processes on 8 cores, one loop run took
1591 to 2160 s of one core, preset search and fallback run included, the longest being the
75-cycle run at ss and 1.0 GHz. In the release run, with up to 16 processes on 8 cores, the
four loop runs that finished took 2805 to 3484 s and 72857 to 89037 time steps each. A time step of the whole IP costs about 22 ms on one
core at a load of 7, 88 % of it in evaluating the transistor models (at least 560 PSP devices,
3 Newton iterations a step, from ngspice's `rusage` on a 12 ns run of the closed deck). The
architecture's target is 15 minutes a run.

At tt and 1.0 GHz the deterministic jitter read 18.99 ps at 100 steps a ring cycle and 26.10 ps
at 200, and the spur -38.93 dBc at both (sim, on the tracker before the capture hold), so the
coarser step is not confirmed for the jitter and that row's best reading is the finer one
(`doc/notes/loop_step_check.md`). A 200-step run on the present tracker was started and stopped
before its closed loop ended, to free the cores for the release run. Its fallback run read
0.58 ps and -67.66 dBc, against 0.66 ps and -67.21 dBc at 100 steps.

The drawn core's area is 95512 µm² and its extracted wiring capacitance 5139 fF (core). The
loop does not run on the extracted core yet.

The CI run took 5100 s in all: 4404 s for the IP's sign-off run on 8 cores (3153 s for the rows,
1251 s for the faults), about 590 core-minutes against the architecture's 255, and 684 s for the
drawn core's, which ended SIGNOFF PASS.

The release run of 674ef41 (`signoff run signoff/ascilo.toml --release` on a clean clone with
no lock beside it) ended SIGNOFF FAIL after 6398 s, sharing the 8 cores with other simulations
for most of that time. 23 of its 28 rows passed, the goal `power_total_mw` passed at 4.95 mW,
and all three planted faults were caught. What still stands, and why:

- `injection_hold` and `sense_offset` miss, as `signoff/pending` records: the weaker side of
  the hold is 32 to 37 ps at five of six runs, and the trimmed sense still leaves 4 to 14 ps of
  correction at the decision point.
- `det_jitter` misses at every measured run for the same sense offset, which injection corrects
  every cycle (`doc/notes/det_jitter_attempts.md`).
- `lock_corners`, `det_jitter` and `ref_spur` had no value at ss_1v14_125c and ff_1v26_m40c at
  1.0 GHz, where the loop bench reached its 60-minute time-out under that load. The time-out is
  now 100 minutes, and the sim run of the same bench at ss locked at cycle 75.
- The model's rows at 800 MHz were added after that run. At ff_1v26_m40c the integrated
  jitter misses and no lock time is given (`doc/notes/model_n8.md`).
- Every other row of `signoff/pending`, which a release does not excuse: the loop on the
  extracted core, the loop's and the sign-off run's durations, the step check, the crossings'
  range_low miss and the reference's power over the plan.

The fine step at the fast corner meets the row but not the plan's 0.085 % margin. The crossings
of the corner ranges are recorded in `doc/crossings.rst`: the lowest band misses its row at
125 C with fast passives. Rows that are not met stand in `signoff/pending` with their reasons,
which CI prints. The datasheet is `doc/datasheet.rst`, the design review's findings and their
coverage are in `doc/design_review.rst`, the logic and its flow in `doc/logic.rst`, the
phase-domain model in `doc/model.rst`, and each design failure met so far in `doc/notes/`.
Plots in `doc/plots/` name their runs in the datasheet.

## Blocks and files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, `ring_core.sp` and `ascilo.sp` as the levels above |
| `rtl/` | the logic: `ascilo_control` with the sequencer, counter, tracker, lock detector and registers |
| `flow/` | the logic's configuration and constraints for the kit's stock OpenROAD flow |
| `layout/` | the drawing script of the ring core |
| `bench/` | ngspice decks and Python command benches, the logic bench and the d_cosim wrapper of the tracker |
| `model/` | the phase-domain model, the per-cycle plant, the ngspice runner and the measurements |
| `signoff/` | the sign-off configurations of the IP and of the drawn core, their locked limits and the list of open items |
| `doc/` | datasheet, design review, logic and model references, crossings, design notes and plots |
| `tests/` | unit tests, with `tests/cases/` and the planted faults in `tests/faults/` |

## Running

The project needs `signoff`, the sign-off tool installed on the design machines, together
with ngspice 45 (with d_cosim and Icarus Verilog's `ivlng`), Icarus Verilog 13, the IHP
SG13G2 kit under `$PDK_ROOT`, the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD and
Yosys, and KLayout with its Python module. Only a run whose last line reads SIGNOFF PASS is signed off.
Until then `signoff run` ends SIGNOFF OPEN, and every row that is not met stands in
`signoff/pending` with its reason.

The main job, the closed loop at the typical corner and 1.0 GHz with its figures:

    make loop

The tests, the unit tests and then the whole sign-off runs of the IP and of the drawn core
(the core's GDS is drawn first):

    make test

Both install the Python packages in `requirements.txt` first. `.ci/run` calls `make test`.
The block benches (`receiver`, `delay`, `pulse`, `divider`, `senseflop`, `buffer`) hold no
row, so `signoff run` leaves them out; they run with `signoff sim`. The crossings of the
corner ranges run outside CI with `make crossings`, recorded in `doc/crossings.rst`.
