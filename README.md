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
growing correction. The effective code N × fine + k crosses into the divided clock's domain as a
Gray word, larger moves by request and acknowledge, and the bank's integer bits and the
fraction's lengths load from one register at the falling edge of `div`, so a carry reaches the
ring in one ring cycle. The sense's own offset is calibrated with injection on: the tracker settles
with injection every cycle and on alternate cycles, moves to the code at which the ring does not
drift, 2 × code₂ − code₁, and searches the replica's 6-bit trim there until the sense reads
zero, and it repeats that every 2¹⁶ reference cycles while locked.

```
 ref_in ─► reference_receiver ─► ref_clk ─┬─────────────────────────────────► logic clock
                                          └─► delay_line ─► injection_pulse ─► win, edge, arm, reach
                                               ▲ d[4:0]        ▲ inj_en, nbias    │
                                                                                  ▼
   c[4:0] ─► coarse_dac ─► nbias ─► ring (3 stages, injection stage, replica) ─► ph2 ─► output_buffer ─► clk_out
   f[6:0], fx[1:0] ─► fine_bank ► ph2 │ inj, own       ▲ t[5:0]       │ divider_clock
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
| CI 14eef1d | `.ci/run` on a clean clone of 14eef1d with an empty HOME, eight processes on 8 cores, in 38.5 minutes; the IP's sign-off run ended SIGNOFF OPEN with only rows of `signoff/pending` failing (`injection_hold`, `sense_offset`, `int_jitter_n8`, `lock_time_n8`), the drawn core's SIGNOFF PASS |
| sim after 4adc485 | `signoff sim` of the injection bench at tt_1v20_25c N = 10, the loop bench at ss_1v14_125c N = 8 and the agreement bench at ff_1v26_m40c on the benches of the commit after 4adc485; every figure equals CI 14eef1d's but the one that names this run |
| sim f068542 | `signoff sim signoff/ascilo.toml BENCH --corner NAME --at ndiv=N` from separate work trees, up to seven at once on 8 cores, with the circuits, logic and benches of f068542; the injection bench at every point and the loop bench at N = 10 and at tt_1v20_25c N = 8 ran the trim search of 700c069 and d9395d5, which steps one code a run and reads its flip between two neighbouring codes as the committed search does |
| core 700c069 | `signoff run signoff/ring_core.toml` on the circuits of 700c069, SIGNOFF PASS |
| CI 1034760 | `.ci/run` on a clean clone of 1034760 with an empty HOME, eight processes on 8 cores; the IP's sign-off run ended SIGNOFF OPEN with only rows of `signoff/pending` failing |
| CI d3c6d6e | `.ci/run` on a clean clone of d3c6d6e, the same circuits, benches and logic as cc2ba91, with an empty HOME, in 49.9 minutes; SIGNOFF OPEN for the IP with the same failed rows and the same figures, SIGNOFF PASS for the drawn core |
| CI cc2ba91 | `.ci/run` on a clean clone of cc2ba91 with an empty HOME, eight processes on 8 cores, in 42.5 minutes; the IP's sign-off run ended SIGNOFF OPEN with only rows of `signoff/pending` failing, and the drawn core's SIGNOFF PASS; the loop bench's figures equal those of sim 7b0ab3f and every other bench's those of CI 1034760 |
| sim 7b0ab3f | `signoff sim signoff/ascilo.toml loop --corner NAME --at ndiv=N` with the loop bench in the two-run form of 7b0ab3f, from separate work trees, up to seven at once on 8 cores |
| sim abcbdca | `signoff sim signoff/ascilo.toml loop --corner NAME --at ndiv=N` on the tree of abcbdca, before the reference branch's bias was cut, seven runs at once on 8 cores |
| sim 08c9e6e | the model and agreement benches at every corner, on the circuits of b4191f1 with the model of 08c9e6e |
| sim 106d723 | the logic and flow benches on the logic of 106d723 |
| sim b5c5be6 | the senseflop bench at every corner |
| sim b4191f1 | the tuning bench at tt_1v20_25c with the fraction units held off |
| core 0bdb584 | `signoff run signoff/ring_core.toml` on the tree of 0bdb584, SIGNOFF PASS in 672 s |
| release 674ef41 | `signoff run signoff/ascilo.toml --release` on a clean clone of 674ef41, before the fraction units |

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | 0.614 | 0.641 | 0.623 | at most 0.75 (plan 0.71) | schematic, tuning, CI 14eef1d |
| Highest frequency (GHz) | 1.557 | 1.278 | 1.822 | at least 1.0 (plan 1.25) | schematic, tuning, CI 14eef1d |
| Least band overlap (%) | 29.8 | 20.8 | 36.0 | at least 5 | schematic, tuning, CI 14eef1d |
| Largest fine step (%) | 0.074 | 0.058 | 0.090 | at most 0.1 (plan 0.085) | schematic, tuning, CI 14eef1d |
| Coarse DAC DNL, 10 mismatch samples (LSB) | -0.42 to 0.38 |  |  | within ±0.8 | schematic, dnl, CI 14eef1d |
| Ring settling after a coarse step (ns) | 16.7 | 23.1 | 13.0 | at most 100 | schematic, bias, CI 14eef1d |
| Reference start from a supply ramp (µs) | 0.034 | 0.048 | 0.017 | at most 1 | schematic, bias, CI 14eef1d |
| Highest frequency of the drawn core alone (GHz) | 1.221 | 1.005 | 1.436 | at least 1.0 | extracted layout, core 700c069 and CI 14eef1d |
| Lowest frequency of the drawn core alone (GHz) | 0.489 | 0.500 | 0.513 | | extracted layout, core 700c069 |
| Lock, 1.0 / 0.8 GHz | locked and held / held | held / held | held / held | held in every run, locked by the whole acquisition at tt | schematic, loop in two runs, CI 14eef1d |
| Whole acquisition at 1.0 GHz: locked, settled at cycle, cycles run | locked, 18, 40 | | | | schematic, loop, CI 14eef1d |
| Settling run on the cycle plant, settled at cycle, 1.0 / 0.8 GHz | 15 / 16 | 20 / 18 | 21 / 10 | | RTL around the plant, loop, CI 14eef1d |
| Calibrated trim code, 1.0 / 0.8 GHz | 20 / 18 | 26 / 25 | 14 / 14 | 0 to 63, mid-scale 32 | schematic, loop's and injection's search in steady injection, CI 14eef1d |
| Trim step, 1.0 / 0.8 GHz (ps) | 0.446 / 0.578 | 0.308 / 0.494 | 0.493 / 0.642 | at most 0.75 | schematic, injection's free runs at codes 0, 32 and 63, CI 14eef1d |
| Correction left across temperature, calibrated at -40 C and read at 125 C (ps) | 4.55 | | | printed, not judged | schematic, tt models, injection, sim after 4adc485 (4.48 in CI 14eef1d, whose trim line for the -40 C calibration was read at 25 C) |
| Deterministic jitter, 1.0 GHz (ps) | 7.32 | 5.51 | 2.58 | at most 15 (stretch 8) | schematic, loop's run in lock, CI 14eef1d |
| Deterministic jitter, 800 MHz (ps) | 4.41 | 3.09 | 4.82 | printed, not judged | schematic, loop's run in lock, CI 14eef1d |
| Reference spur, 1.0 GHz (dBc) | -45.18 | -56.52 | -56.01 | at most -32 (stretch -38) | schematic, loop's run in lock, CI 14eef1d |
| Reference spur, 800 MHz (dBc) | -60.06 | -59.29 | -49.95 | at most -32 | schematic, loop's run in lock, CI 14eef1d |
| Power of the analog blocks, 1.0 / 0.8 GHz (mW) | 2.03 / 1.75 | 1.93 / 1.64 | 2.28 / 1.99 | at most 10 at tt | schematic, loop's run in lock, CI 14eef1d |
| Output phase over the read cycles, peak to peak, 1.0 / 0.8 GHz (ps) | 3.12 / 2.77 | 4.85 / 2.42 | 3.19 / 5.38 | within ±25 of its mean | schematic, loop's run in lock, CI 14eef1d |
| Fallback frequency error, 1.0 / 0.8 GHz (%) | 0.035 / 0.044 | 0.129 / -0.231 | 0.208 / -0.189 | | schematic, loop's free run at the preset codes, CI 14eef1d |
| Whole acquisition, deterministic jitter and spur, 1.0 / 0.8 GHz (ps, dBc) | 7.48, -42.76 / 8.97, -41.93 | 10.20, -45.36 / 6.86, -46.17 | 9.10, -40.12 / 14.56, -38.89 | | schematic, loop before the two-run form, CI 1034760 |
| Injection strength β, 1.0 / 0.8 GHz | 0.399 / 0.404 | 0.291 / 0.364 | 0.369 / 0.292 | 0.25 to 0.45 | schematic, injection, CI 14eef1d |
| Hold, weaker side, 1.0 / 0.8 GHz (ps) | 38.1 / 42.8 | 36.9 / 39.5 | 31.4 / 30.6 | at least 40 | schematic, injection, CI 14eef1d |
| Correction left at the calibrated decision, fine 10 and 117, 1.0 GHz (ps) | -1.46, 0.97 | 0.25, 1.16 | -0.27, 0.70 | within ±1 | schematic, injection in steady state, CI 14eef1d |
| Correction left at the calibrated decision, fine 10 and 117, 800 MHz (ps) | -1.50, 1.20 | 0.72, 1.25 | -2.55, -1.95 | within ±1 | schematic, injection in steady state, CI 14eef1d |
| Sense flop offset alone (ps) | -0.168 | -0.212 | -0.168 | | schematic, senseflop, sim b5c5be6 |
| Sense flop q after `arm` falls, own / inj first (mV) | 0.47 / 0.79 | 2.80 / 0.69 | 0.61 / 0.91 | | schematic, senseflop, sim b5c5be6 |
| Integrated jitter, 10 kHz to 40 MHz (ps rms) | 5.10 | 5.27 | 5.81 | at most 6 | model estimate, model, CI 14eef1d |
| Period jitter in fallback (ps rms) | 0.95 | 0.74 | 1.13 | at most 4 | model estimate, model, CI 14eef1d |
| Tracking bandwidth (MHz) | 7.63 | 5.21 | 7.63 | at most 10 | model, model, CI 14eef1d |
| Cold-start lock time, the calibration counted (µs) | 11.80 | 11.80 | 11.16 | at most 20 | model with the RTL in Icarus, CI 14eef1d |
| Integrated jitter at 800 MHz (ps rms) | 6.14 | 5.69 | 34.93 | at most 6 | model estimate, model, CI 14eef1d |
| Period jitter in fallback at 800 MHz (ps rms) | 1.44 | 1.18 | 1.64 | at most 4 | model estimate, model, CI 14eef1d |
| Tracking bandwidth at 800 MHz (MHz) | 8.03 | 6.90 | 1.03 | at most 10 | model, model, CI 14eef1d |
| Cold-start lock time at 800 MHz, the calibration counted (µs) | 11.83 | 16.52 | not given | at most 20 | model with the RTL in Icarus, CI 14eef1d |
| Modulator's share of the integrated jitter, 1.0 GHz (ps rms) | 0.099 | 0.090 | 0.122 |  | model estimate, model, CI 14eef1d |
| Agreement, reference phase step (%) | 3.12 | 7.96 | 1.00 | at most 20 | model against schematic, agreement, CI 14eef1d |
| Agreement, control-word step (%) | 3.83 | 10.41 | 4.67 | at most 20 | model against schematic, agreement, CI 14eef1d |
| Logic bench failures, unknowns after reset | 0, 0 |  |  | 0, 0 | RTL in Icarus, logic, CI 14eef1d |
| Calibration on the cycle plant at offsets of -14 to 14 ps, both N: residual (ps), code error (LSB) | 0.75, 0.016 | | | at most 1.7, 1.5 / N | RTL in Icarus, logic, noiseless plants, sim f068542 |
| Effective code moved by a missing, early or late reference edge (LSB) | 0.05, 0.05, 0.05 | | | at most 1 | RTL in Icarus, logic, sim 106d723 |
| Routing violations of the logic | 0 |  |  | 0 | routed logic, flow, CI 14eef1d |
| Worst setup and hold slack, slow and fast Liberty, 5 % derate (ns) | 0.169, 0.107 |  |  | at least 0, 0 | routed logic, flow, CI 14eef1d |
| Power of the routed logic (mW) | 3.65 |  |  | at most 1 (stretch) | routed logic, flow, CI 14eef1d |
| Power of the IP, analog blocks and logic (mW) | 5.69 | | | at most 10 | loop and flow, CI 14eef1d |

Random jitter is an estimate from device noise and simulated sensitivities, never the jitter of
a noiseless run. The fallback row holds the searched codes and trim with injection off for a
reference cycle with the reference running. The constant-gm reference is 24 copies in parallel
for its noise, so the DAC and bias draw about 0.57 mW against the plan's 0.4 mW. The routed logic
draws 3.30 mW against the plan's 0.5 mW, because its 317 flops draw most of it from their clock
pins (`doc/notes/flow_clock_power.md`). The senseflop, model-only and logic rows marked sim were
not rerun after the reference branch's bias was cut. With the fraction units the injection
bench's preset moved to a higher band at tt_1v20_25c, where β read 0.453, so the reference
branch's bias was cut to 0.92 of the ring's. β now spans 0.296 to 0.412, but the weaker side of
the hold fell and the integrated jitter at tt and 800 MHz rose to 6.07 ps, over its row
(`doc/notes/injection_beta_band.md`).

The loop bench runs the specification's two-run form at every corner and N. It calls the
injection bench's search and map once, measures the operating band at the closed run's step,
and finds the calibrated trim as the sequencer does, by a search in steady injection at the
operating codes with the reference at the ring's own frequency, so that the ring does not
drift and its phase sits at the map's stable point: each trim code gets its own free run and
reference, and the search ends between two neighbouring codes that read on either side of the
flip (`doc/notes/sense_calibration_steady.md`). The tracker and the fraction decoder then run
around the cycle plant fitted to those runs, from the searched codes 2 LSB off and 170 ps late,
and the transistors start in lock from the settled codes and the tracker's registers, with the
calibration held off at the found trim and `trim` and `inj_en` out of the logic through kit
buffers. The run that gives the figures has one reference edge without injection, three
injected cycles to take up the start and 20 read cycles. Lock in this form is the count N every
cycle, the tracker's correction of the right sign every cycle, a hit every cycle and the
output's phase in its band. At tt_1v20_25c and N = 10 the whole acquisition on transistors from
the phase error is kept, and lock there needs both. With the calibrated sense the deterministic
jitter at 1.0 GHz fell from 10.26 to 17.39 ps (CI cc2ba91) to 2.58 to 7.32 ps (CI 14eef1d).

At tt_1v20_25c and 1.0 GHz the run in lock read 12.61 ps and -38.14 dBc at 100 steps a ring
cycle and 12.85 ps and -37.58 dBc at 200 (sim 7b0ab3f), within 1 ps and 1 dB, so the sign-off
run keeps 100 steps. That check was made before the calibration with injection on and has not
been repeated on the calibrated sense. `xtrtol` 1 and `reltol` 1e-4 each moved the figures by less than 0.7 ps and
0.6 dB (`doc/notes/loop_simulator_settings.md`). In CI 14eef1d a loop run took 513 to 669 s of one core and 46409 to 57652 time steps, and 1082 s and 93565 steps at tt_1v20_25c and N = 10 with the whole acquisition.

The drawn core with the six-bit trim and the divider's clock buffer is 105972 µm², its extracted
wiring capacitance 5807 fF, and ph0 and the replica carry 42.88 and 43.17 fF of it (core
700c069). The loop does not run on the extracted core yet.

The core-minutes of the IP's sign-off run by bench and by fault, each bench run being one process
with one simulator thread, come from the run folders of each CI run (`python3 doc/run_times.py`,
which reads the time from each run's command file to its last log line):

| Part | Runs | Core-minutes, CI 1034760 | Core-minutes, CI cc2ba91 | Core-minutes, CI d3c6d6e | Core-minutes, CI 14eef1d |
|---|---|---|---|---|---|
| tuning | 3 | 17 | 16 | 17 | 12 |
| dnl | 10 | 29 | 28 | 29 | 17 |
| loop | 6 | 129 | 75 | 89 | 67 |
| injection | 6 | 25 | 23 | 28 | 48 |
| model | 6 | 25 | 21 | 25 | 17 |
| agreement | 3 | 27 | 27 | 33 | 20 |
| bias | 3 | 8 | 7 | 9 | 6 |
| logic, flow | 1 each | 0, 10 | 0, 8 | 0, 10 | 1, 7 |
| fault fine_bit6_on_ph1 (tuning) | 3 | 17 | 14 | 16 | 11 |
| fault lost_on_16_signs (logic) | 1 | 0 | 0 | 0 | 1 |
| fault wide_reference_branch (model) | 3 | 12 | 10 | 11 | 8 |
| total | | 300 | 229 | 268 | 215 |

In CI 14eef1d the IP's sign-off run took 2048 s on 8 cores, 1607 s for its rows and 441 s for
its faults, and 215 core-minutes, within the architecture's 255; `.ci/run` took 38.5
minutes. The injection bench grew to 48 core-minutes with the calibration's search in steady
injection and its reads at fine 10 and 117, and the loop bench's search replaced its run of five
injected cycles. The DNL bench reads each code from 3 to 6 ns in place of 4 to 8 ns, which moved
its figures by under 0.002 LSB in two samples. The same time steps ran at different speeds on
this machine from one CI run to the next: CI d3c6d6e took 268 core-minutes for the work that
took 229 in CI cc2ba91, and a loop run at tt_1v20_25c and N = 10 took 1601 s against 1340 s for
90656 steps. The loop's 67 core-minutes are five runs of 8.6 to 11.2 minutes in the two-run
form and 18.0 minutes at tt_1v20_25c and N = 10 with the whole acquisition. Each fault fails a
row of a bench that runs in 4 minutes or less at a corner.

What still stands, as `signoff/pending` records with the best figures:

- `injection_hold`: the weaker side of the hold is 31 to 40 ps at five of six runs.
- `sense_offset`: calibrated with injection on at the operating codes, the correction left at
  fine 10 and 117 is within ±1 ps at some runs and up to a few picoseconds off at others,
  because the race at the stable point moves with the fine code at a fixed trim.
- `int_jitter_n8` and `lock_time_n8` at ff_1v26_m40c, where the injection map has two falling
  crossings and the model takes the weak one, and `int_jitter_n8` at tt_1v20_25c since the bias
  cut.
- The loop on the extracted core, the trim's reach short of the plan, the calibration under ring noise and across the temperature range, the crossings'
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
| `bench/` | ngspice decks and Python command benches, the logic bench and the d_cosim wrapper of the tracker; `bench/lib/` the ngspice runner, the raw-file reader, the waveform and table measurements and the block simulations that feed the model |
| `model/` | the phase-domain model, the per-cycle plant and the logic's lock time around it |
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

Both install the Python packages in `requirements.txt` first. `.ci/run` calls `make test`, which
times its parts, and prints their core-minutes and those of the IP's sign-off run by bench and
fault. The block benches (`receiver`, `delay`, `pulse`, `divider`, `senseflop`, `buffer`), the
injection bench, whose work the loop bench does once, and the supply-step bench hold no row, so
`signoff run` leaves them out; they run with `signoff sim`.

Longer sweeps run outside CI, each recorded where it says:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the corner ranges | `doc/crossings.rst` |
| `make step-check` | the loop's 40 cycles in lock at tt_1v20_25c and N = 10 from one state, at 100 and 200 steps a ring cycle | `doc/notes/loop_step_check.md` |
| `make supply-step` | the largest step of the IP's supply with a 1 ns edge that keeps lock at tt_1v20_25c and N = 10 | `doc/notes/supply_step.md` |
| `make temperature-offset` | the sense calibrated at −40 C and read at 125 C, in the injection bench | `doc/notes/sense_calibration_steady.md` |

After a clean-clone CI run, `make datasheet RUN=DIR` and `make plots RUN=DIR`, with DIR the root
of that clone, write the datasheet's tables and the plots from its sign-off run folders.
