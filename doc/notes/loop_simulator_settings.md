# Simulator settings of the loop bench

The loop bench's runs use the trapezoidal method, a step limit of one hundredth of a ring cycle,
`xtrtol` of 7 and ngspice's default `reltol` of 1e-3. Each setting was measured on the bench's
figures at tt_1v20_25c, N = 10, in the two-run form, by changing that setting alone for the
whole bench, with the whole acquisition left out of the changed runs.

| Setting | Correction left at the steady flip (ps) | Settled code | Deterministic jitter (ps) | Spur (dBc) | Output phase, peak to peak (ps) | Time points of the run in lock | Bench (s) |
|---|---|---|---|---|---|---|---|
| as kept | 14.43 | 63.810 | 12.61 | -38.14 | 1.10 | 25275 | 602 without the acquisition |
| step of 1/200 of a ring cycle | 14.53 | 63.350 | 12.85 | -37.58 | 2.10 | 49947 | 878 |
| `xtrtol` 1, ngspice's value once d_cosim is present | 14.79 | 63.865 | 12.00 | -38.52 | 1.06 | 31519 | 658 |
| `reltol` 1e-4 | 13.77 | 63.790 | 11.97 | -38.71 | 1.02 | 33406 | 741 |

Every figure moves by less than 1 ps and 1 dB, so the coarser settings are kept. The finer step
lowers the settled code by 0.46 LSB, because the ring's period reads about 0.03 % shorter at
200 steps, and the bench measures the operating band at the closed run's own step for that
reason. The step check of the architecture (100 against 200 steps, 1 ps and 1 dB) is the second
row; `doc/notes/loop_step_check.md` has its history.

## Runs

`signoff sim signoff/ascilo.toml loop --corner tt_1v20_25c --at ndiv=10` on the tree of 7b0ab3f,
four at once on 8 cores: as committed, with `ASCILO_LOOP_STEPS=200`, with `set xtrtol=1` in
`bench/ip.py`, and with `option reltol=1e-4` added there, the three changed runs from work trees
in which `ACQUISITION` named no corner. The bench time of the kept run is its 1177 s less the
acquisition's 575 s.
