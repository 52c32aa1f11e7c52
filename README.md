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

RESULTS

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
