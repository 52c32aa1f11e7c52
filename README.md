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
fall lay within the window's reach. The tracker integrates that sign into the fine code and a
fraction k through a first-order modulator. Two fraction units, each one fine LSB, are held on
for k of the 2N unit-cycles of each reference period, decoded from the divider's Johnson state,
so the ring's drift over a period moves in steps of 1/N LSB and a drifting ring never needs a
growing correction.

```
 ref_in ─► reference_receiver ─► ref_clk ─┬─────────────────────────────────► logic clock
                                          └─► delay_line ─► injection_pulse ─► win, edge, arm, reach
                                               ▲ d[4:0]        ▲ inj_en, nbias    │
                                                                                  ▼
   c[4:0] ─► coarse_dac ─► nbias ─► ring (3 stages, injection stage, replica) ─► ph2 ─► output_buffer ─► clk_out
   f[6:0], fx[1:0] ─► fine_bank ► ph2 │ inj, own       ▲ t[4:0]       │ ph0
                                      ▼                               ▼
        sense_flop (armed by arm) ─► early, hit          divider (TSPC Johnson, /8 or /10) ─► js[4:0], div
                                      │                               │
            logic (SystemVerilog): sequencer, counter, tracker and fraction decoder, lock detector, registers
```

## Results

Every figure below comes from the schematic with estimated wire loads, or from the phase-domain
model where it says so, except the drawn core's own rows. Corners are tt_1v20_25c (typical),
ss_1v14_125c (slow, 1.14 V, 125 C) and ff_1v26_m40c (fast, 1.26 V, -40 C). Each figure names
its run:

| Run | What was run |
|---|---|
| sim abcbdca | `signoff sim signoff/ascilo.toml loop --corner NAME --at ndiv=N` on the tree of abcbdca (fraction units, sense latch closed while `arm` is low, buffered sense latch), seven runs at once on 8 cores |
| sim 08c9e6e | the model and agreement benches at every corner, on the circuits of b4191f1 with the model of 08c9e6e |
| sim 106d723 | the logic and flow benches on the logic of 106d723 |
| sim b5c5be6 | the senseflop bench at every corner |
| sim b4191f1 | the tuning bench at tt_1v20_25c with the fraction units held off |
| core 0bdb584 | `signoff run signoff/ring_core.toml` on the tree of 0bdb584, SIGNOFF PASS in 672 s |
| release 674ef41 | `signoff run signoff/ascilo.toml --release` on a clean clone of 674ef41, before the fraction units and both sense flop changes |

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | 0.632 | 0.660 | 0.645 | at most 0.75 (plan 0.71) | schematic, tuning, sim b4191f1 (tt), release (ss, ff) |
| Highest frequency (GHz) | 1.593 | 1.309 | 1.877 | at least 1.0 (plan 1.25) | schematic, tuning, sim b4191f1 (tt), release (ss, ff) |
| Least band overlap (%) | 28.2 | 21.2 | 35.2 | at least 5 | schematic, tuning, sim b4191f1 (tt), release (ss, ff) |
| Largest fine step (%) | 0.072 | 0.058 | 0.089 | at most 0.1 (plan 0.085) | schematic, tuning, sim b4191f1 (tt), release (ss, ff) |
| Coarse DAC DNL, 10 mismatch samples (LSB) | -0.43 to 0.40 | | | within ±0.8 | schematic, dnl, release |
| Ring settling after a coarse step (ns) | 16.8 | 23.4 | 12.9 | at most 100 | schematic, bias, release |
| Reference start from a supply ramp (µs) | 0.034 | 0.048 | 0.017 | at most 1 | schematic, bias, release |
| Highest frequency of the drawn core alone (GHz) | 1.248 | 1.025 | 1.475 | at least 1.0 | extracted layout, core 0bdb584 |
| Lowest frequency of the drawn core alone (GHz) | 0.502 | 0.513 | 0.526 | | extracted layout, core 0bdb584 |
| Lock, 1.0 GHz and 800 MHz | locked | locked | locked | locked | schematic, loop, sim abcbdca |
| Settled at cycle, 1.0 / 0.8 GHz | 15 / 16 | 18 / 18 | 13 / 13 | | schematic, loop, sim abcbdca |
| Closed cycles run, 1.0 / 0.8 GHz | 65 / 65 | 65 / 70 | 65 / 65 | | schematic, loop, sim abcbdca |
| Deterministic jitter, 1.0 GHz (ps) | 7.47 | 10.92 | 9.74 | at most 15 (stretch 8) | schematic, loop, sim abcbdca |
| Deterministic jitter, 800 MHz (ps) | 13.44 | 7.30 | 19.28 | at most 15 | schematic, loop, sim abcbdca |
| Reference spur, 1.0 GHz (dBc) | -41.38 | -44.77 | -39.11 | at most -32 (stretch -38) | schematic, loop, sim abcbdca |
| Reference spur, 800 MHz (dBc) | -41.11 | -44.70 | -38.80 | at most -32 | schematic, loop, sim abcbdca |
| Output phase over the last 20 cycles, peak to peak, 1.0 / 0.8 GHz (ps) | 0.97 / 2.90 | 5.43 / 1.64 | 2.00 / 10.81 | within ±25 of its mean | schematic, loop, sim abcbdca |
| Power of the analog blocks, 1.0 / 0.8 GHz (mW) | 1.98 / 1.73 | 1.88 / 1.62 | 2.24 / 1.96 | at most 10 at tt | schematic, loop, sim abcbdca |
| Fallback deterministic jitter, 1.0 / 0.8 GHz (ps) | 0.74 / 0.78 | 0.43 / 0.91 | 0.80 / 1.71 | | schematic, loop in fallback, sim abcbdca |
| Fallback spur, 1.0 / 0.8 GHz (dBc) | -63.57 / -70.74 | -68.18 / -64.91 | -67.74 / -56.76 | | schematic, loop in fallback, sim abcbdca |
| Injection strength β, 1.0 / 0.8 GHz | 0.429 / 0.445 | 0.308 / 0.395 | 0.422 / 0.321 | 0.25 to 0.45 | schematic, injection, release |
| Hold, weaker side, 1.0 / 0.8 GHz (ps) | 36.9 / 46.4 | 37.4 / 34.4 | 33.1 / 32.3 | at least 40 | schematic, injection, release |
| Correction left at the trimmed decision, 1.0 GHz (ps) | 7.07, 7.71 | 9.00, 7.87 | 5.22, 4.21 | within ±1 | schematic, injection at fine 10 and 117, release |
| Correction left at the trimmed decision, 800 MHz (ps) | 14.36, 13.96 | 11.26, 11.73 | -1.36, 1.42 | within ±1 | schematic, injection at fine 10 and 117, release |
| Sense flop offset alone (ps) | -0.168 | -0.212 | -0.168 | | schematic, senseflop, sim b5c5be6 |
| Sense flop q after `arm` falls, own / inj first (mV) | 0.47 / 0.79 | 2.80 / 0.69 | 0.61 / 0.91 | | schematic, senseflop, sim b5c5be6 |
| Integrated jitter, 10 kHz to 40 MHz (ps rms) | 4.78 | 5.13 | 5.47 | at most 6 | model estimate, model, sim 08c9e6e |
| Period jitter in fallback (ps rms) | 0.95 | 0.76 | 1.13 | at most 4 | model estimate, model, sim 08c9e6e |
| Tracking bandwidth (MHz) | 8.18 | 5.56 | 8.18 | at most 10 | model, model, sim 08c9e6e |
| Cold-start lock time (µs) | 9.61 | 9.61 | 8.97 | at most 20 | model with the RTL in Icarus, sim 08c9e6e |
| Integrated jitter at 800 MHz (ps rms) | 5.63 | 5.40 | 27.16 | at most 6 | model estimate, model, sim 08c9e6e |
| Period jitter in fallback at 800 MHz (ps rms) | 1.44 | 1.17 | 1.61 | at most 4 | model estimate, model, sim 08c9e6e |
| Tracking bandwidth at 800 MHz (MHz) | 8.83 | 7.30 | 1.40 | at most 10 | model, model, sim 08c9e6e |
| Cold-start lock time at 800 MHz (µs) | 9.64 | 14.33 | not given | at most 20 | model with the RTL in Icarus, sim 08c9e6e |
| Modulator's share of the integrated jitter, 1.0 GHz (ps rms) | 0.097 | 0.088 | 0.119 | | model estimate, model, sim 08c9e6e |
| Agreement, reference phase step (%) | 4.34 | 4.25 | 2.42 | at most 20 | model against schematic, agreement, sim 08c9e6e |
| Agreement, control-word step (%) | 3.75 | 5.87 | 5.46 | at most 20 | model against schematic, agreement, sim 08c9e6e |
| Logic bench failures, unknowns after reset | 0, 0 | | | 0, 0 | RTL in Icarus, logic, sim 106d723 |
| Effective code moved by a missing, early or late reference edge (LSB) | 0.05, 0.05, 0.05 | | | at most 1 | RTL in Icarus, logic, sim 106d723 |
| Routing violations of the logic | 0 | | | 0 | routed logic, flow, sim 106d723 |
| Worst setup and hold slack, slow and fast Liberty, 5 % derate (ns) | 0.109, 0.107 | | | at least 0, 0 | routed logic, flow, sim 106d723 |
| Power of the routed logic (mW) | 3.30 | | | at most 1 (stretch) | routed logic, flow, sim 106d723 |
| Power of the IP, analog blocks and logic (mW) | 5.28 | | | at most 10 | loop and flow, sims abcbdca and 106d723 |

Random jitter is an estimate from device noise and simulated sensitivities, never the jitter of
a noiseless run. The fallback rows hold the preset codes and trim with injection off for 11
reference cycles with the reference running, and read the last 10, so they show the
deterministic part alone. The constant-gm reference is 24 copies in parallel for its noise, so
the DAC and bias draw about 0.57 mW against the plan's 0.4 mW. The routed logic draws 3.30 mW
against the plan's 0.5 mW, because its 317 flops draw most of it from their clock pins
(`doc/notes/flow_clock_power.md`). The injection, DNL and bias rows and the tuning rows at ss and
ff were not rerun on the circuits with the fraction units and the new sense flop.

The deterministic jitter fell from 16.8 to 20.1 ps to 7.5 to 10.9 ps at 1.0 GHz with two
changes. The fraction units let the modulator dither the drift in 0.73 ps steps instead of
7.3 ps. The sense flop's decision latch loaded the mutual exclusion differently for each stored
decision, which gave the comparison 3.3 ps of hysteresis and held the loop in a slow limit cycle
of about 1 LSB (19.4 ps with the fraction units alone); buffers between the two remove it
(`doc/notes/senseflop_hysteresis.md`). At ff_1v26_m40c and 800 MHz the injection map has a second,
weak stable point, the output's phase wanders by 10.8 ps over the last 20 cycles, and the
jitter misses at 19.28 ps (`doc/notes/model_n8.md`).

The loop bench runs 65 reference cycles at 100 steps a ring cycle, and goes on in steps of five
cycles up to 80 while the loop is not yet locked. In sim abcbdca a loop run, preset search and
fallback run included, took 949 to 1206 s of one core and 73067 to 90769 time steps. In the CI
run of 4add860, eight processes on 8 cores, one loop run took 1591 to 2160 s. A time step of
the whole IP costs about 22 ms on one core at a load of 7, 88 % of it in evaluating the
transistor models. The architecture's target is 15 minutes a run.

At tt_1v20_25c and 1.0 GHz the deterministic jitter read 7.47 ps at 100 steps a ring cycle and
11.45 ps at 200, and the spur -41.38 and -42.02 dBc (sim abcbdca). The spur agrees within 1 dB,
but the jitter does not agree within 1 ps, because the 200-step run's code still moved by half
an LSB over its last 20 cycles. Both readings meet the 15 ps row. The sign-off run reads the row
at 100 steps, and reading it at 200 steps over 20 cycles in lock is listed as open
(`doc/notes/loop_step_check.md`).

The drawn core with the fraction units is 100121 µm² and its extracted wiring capacitance
5443 fF (core 0bdb584). The loop does not run on the extracted core yet.

The CI run of 4add860 took 5100 s in all: 4404 s for the IP's sign-off run on 8 cores (3153 s
for the rows, 1251 s for the faults), about 590 core-minutes against the architecture's 255, and
684 s for the drawn core's, which ended SIGNOFF PASS.

What still stands, as `signoff/pending` records with the best figures:

- The deterministic jitter at ff_1v26_m40c and 800 MHz, above. The row is judged at 1.0 GHz,
  and the 800 MHz figures are printed.
- `injection_hold` and `sense_offset`: the weaker side of the hold is 32 to 37 ps at five of six
  runs, and the trimmed sense still leaves 4 to 14 ps of correction at the decision point
  (release 674ef41). The calibration with injection on is not built yet.
- `int_jitter_n8` and `lock_time_n8` at ff_1v26_m40c, on the same weak stable point.
- The loop on the extracted core, the loop's and the sign-off run's durations, the crossings'
  range_low miss, the reference's power over the plan, the fine range under the plan's, the
  review findings not built yet and a senseflop bench case that decides after each sign.

The fine step at the fast corner meets the row but not the plan's 0.085 % margin. The crossings
of the corner ranges are recorded in `doc/crossings.rst`: the lowest band misses its row at
125 C with fast passives. The datasheet is `doc/datasheet.rst`, the design review's findings and
their coverage are in `doc/design_review.rst`, the logic and its flow in `doc/logic.rst`, the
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
