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
model where it says so. Nothing is drawn or extracted yet. Corners are tt_1v20_25c (typical),
ss_1v14_125c (slow, 1.14 V, 125 C) and ff_1v26_m40c (fast, 1.26 V, -40 C). Each figure names
its run. *Sign-off* is `signoff run signoff/ascilo.toml` started by `.ci/run` on a clean clone
of commit 58ac7da with an empty HOME. *Sim* is `signoff sim signoff/ascilo.toml BENCH --corner
NAME` on the circuits and tracker of that commit.

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | 0.634 | 0.660 | 0.645 | at most 0.75 (plan 0.71) | schematic, tuning, sign-off |
| Highest frequency (GHz) | 1.598 | 1.309 | 1.877 | at least 1.0 (plan 1.25) | schematic, tuning, sign-off |
| Least band overlap (%) | 29.0 | 21.2 | 35.2 | at least 5 | schematic, tuning, sign-off |
| Largest fine step (%) | 0.073 | 0.058 | 0.089 | at most 0.1 (plan 0.085) | schematic, tuning, sign-off |
| Coarse DAC DNL, 10 mismatch samples (LSB) | -0.43 to 0.40 | | | within ±0.8 | schematic, dnl, sign-off |
| Ring settling after a coarse step (ns) | 16.8 | 23.4 | 12.9 | at most 100 | schematic, bias, sign-off |
| Reference start from a supply ramp (µs) | 0.034 | 0.048 | 0.017 | at most 1 | schematic, bias, sign-off |
| Lock, 1.0 GHz | locked | not locked (settled at cycle 51) | locked | locked | schematic, loop, sign-off |
| Lock, 800 MHz | locked | locked | locked | locked | schematic, loop, sign-off |
| Settled at cycle, 1.0 / 0.8 GHz | 15 / 9 | 51 / 18 | 12 / 9 | | schematic, loop, sign-off |
| Deterministic jitter, 1.0 GHz (ps) | 16.84 | not measured | 20.13 | at most 15 | schematic, loop, sign-off |
| Deterministic jitter, 800 MHz (ps) | 21.53 | 13.89 | 22.53 | at most 15 | schematic, loop, sign-off |
| Reference spur, 1.0 GHz (dBc) | -45.88 | not measured | -36.88 | at most -32 | schematic, loop, sign-off |
| Reference spur, 800 MHz (dBc) | -37.27 | -41.82 | -36.08 | at most -32 | schematic, loop, sign-off |
| Power of the analog blocks, 1.0 / 0.8 GHz (mW) | 1.98 / 1.73 | 1.88 / 1.62 | 2.24 / 1.96 | at most 10 at tt | schematic, loop, sign-off |
| Injection strength β, 1.0 / 0.8 GHz | 0.429 / 0.445 | 0.308 / 0.395 | 0.422 / 0.321 | 0.25 to 0.45 | schematic, injection, sign-off |
| Hold, weaker side, 1.0 / 0.8 GHz (ps) | 36.9 / 46.4 | 37.4 / 34.4 | 33.1 / 32.3 | at least 40 | schematic, injection, sign-off |
| Correction left at the trimmed decision, 1.0 GHz (ps) | 7.07, 7.71 | 9.00, 7.87 | 5.22, 4.21 | within ±1 | schematic, injection at fine 10 and 117, sign-off |
| Correction left at the trimmed decision, 800 MHz (ps) | 14.36, 13.96 | 11.26, 11.73 | -1.36, 1.42 | within ±1 | schematic, injection at fine 10 and 117, sign-off |
| Integrated jitter, 10 kHz to 40 MHz (ps rms) | 4.79 | 5.13 | 5.40 | at most 6 | model estimate, model, sign-off |
| Period jitter in fallback (ps rms) | 0.95 | 0.76 | 1.13 | at most 4 | model estimate, model, sign-off |
| Tracking bandwidth (MHz) | 8.16 | 5.57 | 8.28 | at most 10 | model, model, sign-off |
| Cold-start lock time (µs) | 8.97 | 9.61 | 8.97 | at most 20 | model with the RTL in Icarus, sign-off |
| Agreement, reference phase step (%) | 4.50 | 4.33 | 7.68 | at most 20 | model against schematic, agreement, sign-off |
| Agreement, control-word step (%) | 4.86 | 4.66 | 5.73 | at most 20 | model against schematic, agreement, sign-off |
| Logic bench failures, unknowns after reset | 0, 0 | | | 0, 0 | RTL in Icarus, logic, sign-off |

Random jitter is an estimate from device noise and simulated sensitivities, never the jitter of
a noiseless run. The constant-gm reference is 24 copies in parallel for its noise, so the DAC
and bias draw about 0.57 mW against the plan's 0.4 mW.

The loop bench runs 65 reference cycles at 100 steps a ring cycle. One run, its preset search
included, took 1822 to 2242 s of one core and 64944 to 79637 time steps in the sign-off run,
with eight runs at once on 8 cores, and 1421 to 1898 s under a load of 7 to 8 (sim); the
architecture's target is 15 minutes. At tt and 1.0 GHz the deterministic
jitter read 18.99 ps at 100 steps a ring cycle and 26.10 ps at 200, and the spur -38.93 dBc at
both (sim, on the tracker before the capture hold), so the coarser step is not confirmed for the
jitter and that row's best reading is the finer one (`doc/notes/loop_step_check.md`).

The sign-off run of 58ac7da ended SIGNOFF OPEN, with only rows of `signoff/pending` failing
and all three planted faults caught; it took 4570 s on 8 cores (3257 s for the rows, 1311 s for
the faults), about 600 core-minutes against the architecture's 255, mostly the six loop runs.

The fine step at the fast corner meets the row but not the plan's 0.085 % margin. The crossings
of the corner ranges are recorded in `doc/crossings.rst`: the lowest band misses its row at
125 C with fast passives. Rows that are not met stand in `signoff/pending` with their reasons,
which CI prints. The design review's findings and their coverage are in
`doc/design_review.rst`, the logic in `doc/logic.rst`, the phase-domain model in
`doc/model.rst`, and each design failure met so far in `doc/notes/`. Plots:
`doc/plots/lock_transient.png` (phase and fine code of the loop at typical, sim on the design
before the DAC's units steered to a dump), `doc/plots/phase_noise.png` (phase noise by source
at typical, from the model bench on the 24-copy reference), `doc/plots/injection_map.png` and
`doc/plots/injection_map_ff_n8.png` (the maps at tt, 1.0 GHz, and ff, 800 MHz, from the
injection bench), and `doc/plots/tuning.png` (bands at typical before the DAC was re-centred,
not redrawn yet).

## Blocks and files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, `ring_core.sp` and `ascilo.sp` as the levels above |
| `rtl/` | the logic: `ascilo_control` with the sequencer, counter, tracker, lock detector and registers |
| `bench/` | ngspice decks and Python command benches, the logic bench and the d_cosim wrapper of the tracker |
| `model/` | the phase-domain model, the per-cycle plant, the ngspice runner and the measurements |
| `signoff/` | the sign-off configuration, its locked limits and the list of open items |
| `doc/` | design review, logic and model references, crossings, design notes and plots |
| `tests/` | unit tests, with `tests/cases/` and the planted faults in `tests/faults/` |

## Running

The project needs `signoff`, the sign-off tool installed on the design machines, together
with ngspice 45 (with d_cosim and Icarus Verilog's `ivlng`), Icarus Verilog 13 and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
Until then `signoff run` ends SIGNOFF OPEN, and every row that is not met stands in
`signoff/pending` with its reason.

The main job, the closed loop at the typical corner and 1.0 GHz with its figures:

    make loop

The tests, the unit tests and then the whole sign-off run:

    make test

Both install the Python packages in `requirements.txt` first. `.ci/run` calls `make test`.
The block benches (`receiver`, `delay`, `pulse`, `divider`, `senseflop`, `buffer`) hold no
row, so `signoff run` leaves them out; they run with `signoff sim`. The crossings of the
corner ranges run outside CI with `make crossings`, recorded in `doc/crossings.rst`.
