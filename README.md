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

Every figure below comes from the schematic with estimated wire loads. Nothing is drawn or
extracted yet. Corners are tt_1v20_25c (typical), ss_1v14_125c (slow, 1.14 V, 125 C) and
ff_1v26_m40c (fast, 1.26 V, -40 C). Each figure names its run: *sign-off* is
`signoff run signoff/ascilo.toml` on a clean clone of commit 33f4333 (started by `.ci/run`),
and *sim* is `signoff sim signoff/ascilo.toml BENCH --corner NAME` on the same design.

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | 0.634 | 0.660 | 0.645 | at most 0.75 (plan 0.71) | schematic, tuning, sign-off |
| Highest frequency (GHz) | 1.598 | 1.309 | 1.877 | at least 1.0 (plan 1.25) | schematic, tuning, sign-off |
| Least band overlap (%) | 29.0 | 21.2 | 35.2 | at least 5 | schematic, tuning, sign-off |
| Largest fine step (%) | 0.073 | 0.058 | 0.089 | at most 0.1 (plan 0.085) | schematic, tuning, sign-off |
| Coarse DAC DNL, 10 mismatch samples (LSB) | -0.44 to 0.40 | | | within ±0.8 | schematic, dnl, sign-off |
| Lock on transistors, 1.0 GHz | locked | not settled in 65 cycles | not recorded | locked | schematic, loop, sim (1) |
| Deterministic jitter, 1.0 GHz (ps) | 20.6 | not measured | not recorded | at most 15 | schematic, loop, sim (1) |
| Reference spur, 1.0 GHz (dBc) | -40.4 | not measured | not recorded | at most -32 | schematic, loop, sim (1) |
| Power of the analog blocks (mW) | 1.44 | 1.35 | not recorded | at most 10 at tt | schematic, loop, sim (1) |
| Injection strength β, 1.0 GHz | 0.350 | | | 0.25 to 0.45 | schematic, injection, sim (2) |
| Largest correction of one injection (ps) | 38.7 | | | at least 40 | schematic, injection, sim (2) |
| Correction left at the trimmed decision (ps) | 2.4 | | | within ±1 | schematic, bisection at fine 80, sim (3) |
| Integrated jitter, 10 kHz to 40 MHz (ps rms) | 10.3 | 11.3 | 11.2 | at most 6 | model estimate, model, sim (4) |
| Period jitter in fallback (ps rms) | 1.18 | 0.91 | 1.38 | at most 4 | model estimate, model, sim (4) |
| Tracking bandwidth (MHz) | 8.21 | 5.57 | 8.44 | at most 10 | model, model, sim (4) |
| Cold-start lock time (µs) | 8.97 | 9.61 | 8.97 | at most 20 | model with the RTL in Icarus, sim (4) |
| Agreement, reference phase step (%) | 3.6 | 13.4 | 8.5 | at most 20 | model against schematic, agreement, sim (4) |
| Agreement, control-word step (%) | 6.5 | 12.0 | 7.1 | at most 20 | model against schematic, agreement, sim (4) |

(1) Loop bench with `signoff sim` on the design of commit 33f4333 except the DAC's units, which
then opened their drains instead of steering to a dump; 65 reference cycles at 100 steps a ring
cycle. At tt the run took 1936 s on one core under load (94148 time steps, 1690 s and 82964
steps in the closed loop); at ss 1751 s (85744 steps). (2) Injection bench at tt, N = 10, on the
design before the fine bank moved to ph2. (3) Scratch run of the injection bench's bisection on
the final sense buffers, see `doc/notes/sense_offset_slope.md`. (4) `bench/model.py` with `signoff sim` on the circuits of
commit 33f4333 (the ff agreement run on a later edit of the fine bank). Random jitter is an estimate from device noise and simulated
sensitivities, never the jitter of a noiseless run. The comparison of deterministic jitter and
spur at 100 and 200 steps a ring cycle was started and not finished, so the 100-step figures
are not yet confirmed against it.

The fine step at the fast corner meets the row but not the plan's 0.085 % margin. Rows that
are not met, or whose figures are not recorded yet, stand in `signoff/pending` with their
reasons, which CI prints. The design review's findings and their coverage are in
`doc/design_review.rst`, the logic in `doc/logic.rst`, the phase-domain model in
`doc/model.rst`, and each design failure met so far in `doc/notes/`. Plots:
`doc/plots/lock_transient.png` (phase and fine code of the loop at typical, sim on the design
before the DAC's units steered to a dump), `doc/plots/phase_noise.png` where the model bench
has written it, and two from earlier designs that are not redrawn yet: `doc/plots/tuning.png`
(bands at typical before the DAC was re-centred) and `doc/plots/injection_map.png` (the map at
typical before the replica sense).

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
