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
| CI 1034760 | `.ci/run` on a clean clone of 1034760 with an empty HOME, eight processes on 8 cores; the IP's sign-off run ended SIGNOFF OPEN with only rows of `signoff/pending` failing |
| sim abcbdca | `signoff sim signoff/ascilo.toml loop --corner NAME --at ndiv=N` on the tree of abcbdca, before the reference branch's bias was cut, seven runs at once on 8 cores |
| sim 08c9e6e | the model and agreement benches at every corner, on the circuits of b4191f1 with the model of 08c9e6e |
| sim 106d723 | the logic and flow benches on the logic of 106d723 |
| sim b5c5be6 | the senseflop bench at every corner |
| sim b4191f1 | the tuning bench at tt_1v20_25c with the fraction units held off |
| core 0bdb584 | `signoff run signoff/ring_core.toml` on the tree of 0bdb584, SIGNOFF PASS in 672 s |
| release 674ef41 | `signoff run signoff/ascilo.toml --release` on a clean clone of 674ef41, before the fraction units |

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | 0.632 | 0.658 | 0.643 | at most 0.75 (plan 0.71) | schematic, tuning, CI 1034760 |
| Highest frequency (GHz) | 1.593 | 1.305 | 1.871 | at least 1.0 (plan 1.25) | schematic, tuning, CI 1034760 |
| Least band overlap (%) | 28.2 | 20.5 | 34.3 | at least 5 | schematic, tuning, CI 1034760 |
| Largest fine step (%) | 0.072 | 0.058 | 0.088 | at most 0.1 (plan 0.085) | schematic, tuning, CI 1034760 |
| Coarse DAC DNL, 10 mismatch samples (LSB) | -0.43 to 0.41 |  |  | within ±0.8 | schematic, dnl, CI 1034760 |
| Ring settling after a coarse step (ns) | 17.0 | 23.6 | 13.0 | at most 100 | schematic, bias, CI 1034760 |
| Reference start from a supply ramp (µs) | 0.034 | 0.048 | 0.017 | at most 1 | schematic, bias, CI 1034760 |
| Highest frequency of the drawn core alone (GHz) | 1.248 | 1.025 | 1.475 | at least 1.0 | extracted layout, core 0bdb584 and CI 1034760 |
| Lowest frequency of the drawn core alone (GHz) | 0.502 | 0.513 | 0.526 | | extracted layout, core 0bdb584 and CI 1034760 |
| Lock, 1.0 GHz and 800 MHz | locked | locked | locked | locked | schematic, loop, CI 1034760 |
| Settled at cycle, 1.0 / 0.8 GHz | 15 / 14 | 27 / 18 | 13 / 15 |  | schematic, loop, CI 1034760 |
| Closed cycles run, 1.0 / 0.8 GHz | 65 / 65 | 65 / 65 | 65 / 70 |  | schematic, loop, CI 1034760 |
| Deterministic jitter, 1.0 GHz (ps) | 7.48 | 10.20 | 9.10 | at most 15 (stretch 8) | schematic, loop, CI 1034760 |
| Deterministic jitter, 800 MHz (ps) | 8.97 | 6.86 | 14.56 | printed, not judged | schematic, loop, CI 1034760 |
| Reference spur, 1.0 GHz (dBc) | -42.76 | -45.36 | -40.12 | at most -32 (stretch -38) | schematic, loop, CI 1034760 |
| Reference spur, 800 MHz (dBc) | -41.93 | -46.17 | -38.89 | at most -32 | schematic, loop, CI 1034760 |
| Output phase over the last 20 cycles, peak to peak, 1.0 / 0.8 GHz (ps) | 1.14 / 1.40 | 7.03 / 1.24 | 1.01 / 9.57 | within ±25 of its mean | schematic, loop, CI 1034760 |
| Power of the analog blocks, 1.0 / 0.8 GHz (mW) | 1.98 / 1.73 | 1.88 / 1.62 | 2.24 / 1.96 | at most 10 at tt | schematic, loop, CI 1034760 |
| Fallback deterministic jitter, 1.0 / 0.8 GHz (ps) | 0.76 / 1.35 | 0.44 / 0.91 | 0.78 / 1.90 |  | schematic, loop in fallback, CI 1034760 |
| Fallback spur, 1.0 / 0.8 GHz (dBc) | -63.27 / -69.45 | -67.97 / -64.73 | -70.09 / -57.38 |  | schematic, loop in fallback, CI 1034760 |
| Injection strength β, 1.0 / 0.8 GHz | 0.398 / 0.412 | 0.296 / 0.383 | 0.392 / 0.316 | 0.25 to 0.45 | schematic, injection, CI 1034760 |
| Hold, weaker side, 1.0 / 0.8 GHz (ps) | 39.6 / 42.1 | 35.2 / 35.7 | 32.0 / 29.0 | at least 40 | schematic, injection, CI 1034760 |
| Correction left at the trimmed decision, 1.0 GHz (ps) | 5.94, 6.63 | 15.65, 15.25 | 3.82, 4.23 | within ±1 | schematic, injection at fine 10 and 117, CI 1034760 |
| Correction left at the trimmed decision, 800 MHz (ps) | 17.19, 16.97 | 5.34, 6.85 | -0.42, 9.46 | within ±1 | schematic, injection at fine 10 and 117, CI 1034760 |
| Sense flop offset alone (ps) | -0.168 | -0.212 | -0.168 | | schematic, senseflop, sim b5c5be6 |
| Sense flop q after `arm` falls, own / inj first (mV) | 0.47 / 0.79 | 2.80 / 0.69 | 0.61 / 0.91 | | schematic, senseflop, sim b5c5be6 |
| Integrated jitter, 10 kHz to 40 MHz (ps rms) | 5.06 | 5.40 | 5.89 | at most 6 | model estimate, model, CI 1034760 |
| Period jitter in fallback (ps rms) | 0.95 | 0.76 | 1.13 | at most 4 | model estimate, model, CI 1034760 |
| Tracking bandwidth (MHz) | 7.70 | 5.24 | 7.53 | at most 10 | model, model, CI 1034760 |
| Cold-start lock time (µs) | 9.61 | 9.61 | 9.61 | at most 20 | model with the RTL in Icarus, CI 1034760 |
| Integrated jitter at 800 MHz (ps rms) | 6.07 | 5.68 | 32.65 | at most 6 | model estimate, model, CI 1034760 |
| Period jitter in fallback at 800 MHz (ps rms) | 1.44 | 1.17 | 1.61 | at most 4 | model estimate, model, CI 1034760 |
| Tracking bandwidth at 800 MHz (MHz) | 8.14 | 6.91 | 1.10 | at most 10 | model, model, CI 1034760 |
| Cold-start lock time at 800 MHz (µs) | 9.00 | 14.33 | not given | at most 20 | model with the RTL in Icarus, CI 1034760 |
| Modulator's share of the integrated jitter, 1.0 GHz (ps rms) | 0.100 | 0.089 | 0.123 |  | model estimate, model, CI 1034760 |
| Agreement, reference phase step (%) | 4.50 | 4.29 | 3.13 | at most 20 | model against schematic, agreement, CI 1034760 |
| Agreement, control-word step (%) | 4.42 | 5.42 | 5.39 | at most 20 | model against schematic, agreement, CI 1034760 |
| Logic bench failures, unknowns after reset | 0, 0 |  |  | 0, 0 | RTL in Icarus, logic, CI 1034760 |
| Effective code moved by a missing, early or late reference edge (LSB) | 0.05, 0.05, 0.05 | | | at most 1 | RTL in Icarus, logic, sim 106d723 |
| Routing violations of the logic | 0 |  |  | 0 | routed logic, flow, CI 1034760 |
| Worst setup and hold slack, slow and fast Liberty, 5 % derate (ns) | 0.109, 0.107 |  |  | at least 0, 0 | routed logic, flow, CI 1034760 |
| Power of the routed logic (mW) | 3.30 |  |  | at most 1 (stretch) | routed logic, flow, CI 1034760 |
| Power of the IP, analog blocks and logic (mW) | 5.28 | | | at most 10 | loop and flow, CI 1034760 |

Random jitter is an estimate from device noise and simulated sensitivities, never the jitter of
a noiseless run. The fallback rows hold the preset codes and trim with injection off for 11
reference cycles with the reference running, and read the last 10, so they show the
deterministic part alone. The constant-gm reference is 24 copies in parallel for its noise, so
the DAC and bias draw about 0.57 mW against the plan's 0.4 mW. The routed logic draws 3.30 mW
against the plan's 0.5 mW, because its 317 flops draw most of it from their clock pins
(`doc/notes/flow_clock_power.md`). The senseflop, model-only and logic rows marked sim were not
rerun after the reference branch's bias was cut.

The deterministic jitter fell from 16.8 to 20.1 ps to 7.5 to 10.2 ps at 1.0 GHz with two
changes. The fraction units let the modulator dither the drift in 0.73 ps steps instead of
7.3 ps. The sense flop's decision latch loaded the mutual exclusion differently for each stored
decision, which gave the comparison 3.3 ps of hysteresis and held the loop in a slow limit cycle
of about 1 LSB (19.4 ps with the fraction units alone); buffers between the two remove it
(`doc/notes/senseflop_hysteresis.md`). At ff_1v26_m40c and 800 MHz the injection map has a second,
weak stable point, the output's phase wanders by 9.6 ps over the last 20 cycles, and the jitter
reads 14.56 ps (`doc/notes/model_n8.md`). With the fraction units the injection bench's preset
moved to a higher band at tt_1v20_25c, where β read 0.453, so the reference branch's bias was
cut to 0.92 of the ring's. β now spans 0.296 to 0.412, but the weaker side of the hold fell and
the integrated jitter at tt and 800 MHz rose to 6.07 ps, over its row
(`doc/notes/injection_beta_band.md`).

The loop bench runs 65 reference cycles at 100 steps a ring cycle, and goes on in steps of five
cycles up to 80 while the loop is not yet locked. In CI 1034760 a loop run, preset search and
fallback run included, took 1113 to 1474 s of one core and 73102 to 90770 time steps. In the CI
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

In CI 1034760 the sign-off runs took 3069 s on 8 cores: 2114 s for the IP's rows, 650 s for its
faults, and the drawn core's run, which ended SIGNOFF PASS. The CI run of 4add860 took 5100 s in all: 4404 s for the IP's sign-off run on 8 cores (3153 s
for the rows, 1251 s for the faults), about 590 core-minutes against the architecture's 255, and
684 s for the drawn core's, which ended SIGNOFF PASS.

What still stands, as `signoff/pending` records with the best figures:

- The deterministic jitter at ff_1v26_m40c and 800 MHz, above. The row is judged at 1.0 GHz,
  and the 800 MHz figures are printed.
- `injection_hold` and `sense_offset`: the weaker side of the hold is 29 to 40 ps at five of six
  runs, and the trimmed sense still leaves 4 to 17 ps of correction at the decision point
  (CI 1034760). The calibration with injection on is not built yet.
- `int_jitter_n8` and `lock_time_n8` at ff_1v26_m40c, on the same weak stable point, and
  `int_jitter_n8` at tt_1v20_25c since the bias cut.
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
