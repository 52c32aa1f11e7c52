# ascilo

ascilo is an injection-locked ring clock multiplier for the PHY of a wide stacked-memory
interface, one instance per channel, on IHP SG13G2 at 1.2 V. It takes a 100 MHz reference and
delivers 1.0 GHz (N = 10) or 800 MHz (N = 8).

A three-stage current-starved ring is tuned in coarse bands by a 5-bit feedback current-output
DAC and in fine steps by a 7-bit bank of switched MOS loads. Once per reference cycle the
delayed reference edge drives a weak reference branch in the ring's injection stage, inside a
short window, and pulls a fraction of the ring's phase error back. A sense flop compares the
ring's own edge with the injected one, and the tracker integrates that sign into the fine code
through a sigma-delta modulator, so a drifting ring never needs a growing correction.

```
 ref_in ─► reference_receiver ─► ref_clk ─┬──────────────────────────────► logic clock
                                          └─► delay_line ─► injection_pulse ─► win, edge
                                               ▲ d[4:0]        ▲ inj_en          │
                                                                                 ▼
   c[4:0] ─► coarse_dac ─► nbias ─► ring (3 stages, injection stage) ─► ph2 ─► output_buffer ─► clk_out
   f[6:0] ─► fine_bank ──► ring nodes          │ own                  │ ph0
                                               ▼                      ▼
                      sense_flop (clocked by edge) ─► early     divider (TSPC Johnson, /8 or /10) ─► js[4:0], div
                                               │
                                    tracker and sigma-delta modulator (SystemVerilog) ─► f[6:0]
```

## Results

Every figure below comes from the schematic with estimated wire loads. Nothing is drawn or
extracted yet, and the phase-domain model is not built, so no model figure is given. The run
that made each figure is named beside it. Corners are tt_1v20_25c (typical), ss_1v14_125c
(slow, 1.14 V, 125 C) and ff_1v26_m40c (fast, 1.26 V, -40 C).

The sign-off run below is `signoff run signoff/ascilo.toml` on commit 70400f9, in a clean clone.
The injection strength is from `signoff sim signoff/ascilo.toml injection --corner
tt_1v20_25c` on an earlier ring, with `own` taken from ph1 through three inverters and without
the bias decoupling, which the sign-off run's ring has.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | 0.720 | 0.834 | 0.632 | at most 0.75 | tuning bench, sign-off run |
| Highest frequency (GHz) | 1.885 | 1.590 | 2.113 | at least 1.0 (plan 1.25) | tuning bench, sign-off run |
| Least band overlap (%) | 36.2 | 31.3 | 37.2 | at least 5 | tuning bench, sign-off run |
| Largest fine step (%) | 0.092 | 0.063 | 0.125 | at most 0.1 | tuning bench, sign-off run |
| Injection strength | 0.363 | not run | not run | 0.25 to 0.45 | injection bench, `signoff sim` at tt |
| Lock on transistors, 1.0 GHz | not locked | not locked | not locked | locked | loop bench, sign-off run |
| Phase error, last 20 cycles (ps) | +8 mean, 110 pp | +82 mean, 34 pp | -185 mean, 42 pp | within 50 | loop bench, sign-off run |
| Power of the analog blocks (mW) | 0.81 | 0.75 | 0.94 | at most 10 at tt | loop bench, sign-off run |

Deterministic jitter and the reference spur are measured only once the fine code has settled
with both signs for 30 cycles, which no run reached yet, so neither is given. The DAC's DNL
bench, the phase-domain model, the agreement bench, the logic bench and the flow are not built
yet. The typical loop holds the phase within a few picoseconds after about 40 reference cycles
but leaves the tracker pushing against injection; `doc/notes/loop_tracker_offset.md` gives
the causes and the planned fix.

The loop bench at tt_1v20_25c took 1791 s in the sign-off run, sharing the machine's eight
cores with the other benches: 9 open-loop search runs, two 36 ns free runs, and the closed run of
50 reference cycles, 105,689 time steps in 1521 s. That misses the 20-minute target for one run.

Rows of the specification that are not met, or whose bench is not built yet, are listed with
their reasons in `signoff/pending`, which CI prints.

The design review's findings and their coverage are in `doc/design_review.rst`, the logic and
the rules for its unbuilt parts in `doc/logic.rst`, and each design failure met so far in
`doc/notes/`. Plots: `doc/plots/tuning.png` (bands at tt, sign-off run),
`doc/plots/lock_transient.png` (phase error and fine code of the loop at tt, sign-off run) and
`doc/plots/injection_map.png` (phase-transfer map at tt, before `own` moved to ph1).

## Blocks and files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, `ring_core.sp` and `ascilo.sp` as the levels above |
| `rtl/` | the tracker and its modulator |
| `bench/` | ngspice decks and Python command benches, the d_cosim wrapper of the logic |
| `model/` | the ngspice runner and the waveform measurements |
| `signoff/` | the sign-off configuration, its locked limits and the list of open items |
| `doc/` | design review, design notes and plots |
| `tests/` | unit tests of the measurements and the tracker |

## Running

The project needs `signoff`, the sign-off tool installed on the design machines, together
with ngspice 45 (with d_cosim and Icarus Verilog's `ivlng`), Icarus Verilog 13 and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
Until then `signoff run` ends SIGNOFF OPEN, and every row that is not met stands in
`signoff/pending` with its reason.

The main job, the closed loop at the typical corner with its figures:

    make loop

The tests, the unit tests and then the whole sign-off run:

    make test

Both install the Python packages in `requirements.txt` first. `.ci/run` calls `make test`.
The sign-off run of commit 70400f9 took 2522 s on eight cores, over the 30-minute aim. The
800 MHz loop run at the fast corner, which did not finish within its 40 minutes, set that time.
The block benches (`receiver`, `delay`, `pulse`, `divider`, `senseflop`, `buffer`) and the
`injection` bench hold no row, so `signoff run` leaves them out; they run with `signoff sim`.
