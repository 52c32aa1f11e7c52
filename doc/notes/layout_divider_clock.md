# The divider's clock on the drawn core

## Fault

The whole ascilo with the drawn ring core, simulated from its capacitance-only extraction at tt_1v20_25c, range 2, coarse 19, fine 87, fraction 0 and trim 32 (1.0 GHz), kept `divider_clock` between 0.94 and 1.23 V while ph2 swung from 0.12 to 1.12 V, and `div` rose once in 200 ns where about 14 rises were due. On the schematic core `divider_clock` swings from -0.02 to 1.22 V.

The buffer's first stage, the minimum inverter of 0.3/0.15 µm on ph0, drove `clockb` over a route from the ring's rows, where the first stage stood past the replica's stage-1 copy, out to a trunk at the left edge and back to the second stage in the rows of the second buffer stages. That route carried 141 fF of wiring: 44 and 42 fF to the replica's `repn` and `repl`, whose tracks ran beside it over the ring's rows, and in the second-stage rows 13.2 fF to `divider_clock` across the second stage and 12.2 fF to `own`. `divider_clock` had 13.5 fF to the dummy's `dummyb`. `clockb` swung only 0.31 to 0.78 V. The dummy on the replica was drawn alike, 117 fF on `dummyb`.

## Rows

The core bench now runs the divider of `spice/divider.sp` on `divider_clock` at N = 10, at range 2, coarse 19 and fine 87, on the merged extraction, and reads from 15 ns on the smallest swing of `divider_clock` within one ring cycle and the ring cycles in the period of `div` farthest from N (a window without a rise of `div` counts as one period). Rows `core_divider_clock_swing` (at least 0.9 of vdd) and `core_divider_count` (10) hold them at every corner.

| Corner | Frequency (GHz) | Swing, old drawing (of vdd) | Count, old drawing | Swing, mended | Count, mended |
|---|---|---|---|---|---|
| tt_1v20_25c | 0.979 / 0.971 | 0.182 | 31 | 1.001 | 10 |
| ss_1v14_125c | 0.889 / 0.883 | 0.204 | 31 | 0.930 | 10 |
| ff_1v26_m40c | 1.086 / 1.078 | 0.337 | 31 | 1.004 | 10 |

The old drawing is sim e66da46 (`signoff sim signoff/ring_core.toml core` at each corner), the mended one sim 82d0705 (`signoff run -j 3 signoff/ring_core.toml`, SIGNOFF PASS). A count of 31 is the whole read window of 30 cycles without a rise of `div`. On the schematic core at ss_1v14_125c the swing reads 1.050 at 1.192 GHz (sim 82d0705, `--schematic`).

## Attempts

Each was drawn, extracted and merged on a scratch copy of the tree of 006a971 with the change listed, and the core bench's divider deck (tt_1v20_25c, unless named) and its highest-code deck at ss_1v14_125c were run on it by hand. The highest frequency at range 2 and ss_1v14_125c was 1.0074 GHz before, against its row of 1.0.

| Drawing | `clockb` wiring (fF) | Swing (of vdd) | Count | f_high at ss (GHz) |
|---|---|---|---|---|
| old, with the three capacitors above removed from the netlist | 116 | 0.758 | 10 | |
| 1.0 µm clear beside the buffer's tracks and trunks | 61 | 0.257 | 31 | 1.0034 |
| 1.5 µm clear | 55 | 0.296 | 31 | |
| 1.0 µm clear, first stage four times the minimum | 61 | 0.527 | 31 | |
| 1.0 µm clear, trunks of `clockb` and `dummyb` next to the ring's, first stage twice the minimum | 39 | 0.179 | 31 | |
| the same, four times | 39 | 1.034 | 10 | 0.9988 |
| the same, no room beside them, four times | 87 | 0.171 | 31 | 1.0024 |
| both stages in the ring's rows, `clockb` on a riser beside them, minimum first stage | 19 | 0.752; ss 0.559 | 10; ss 31 | 1.0046 |
| the same, twice the minimum | 19 | 0.820; ss 0.713 | 10; ss 31 | 1.0029 |
| the same, three times | 19 | ss 0.930 | ss 10 | 1.0011 |
| the same, four times | 19 | ss 1.024 | ss 10 | 0.9993 |

Room beside the tracks slows the ring: in the ring's rows it raises the channels, so the trunks of ph0, ph1, ph2 and the replica's node grow, and 1.0 µm cost 0.4 % at ss_1v14_125c. Each minimum width added to the first stage loads ph0 and the replica's node by its gate and cost about 0.17 %. In the old drawing `repn`, which switches with `clockb`, drove it through their 44 fF as well as loading it, so taking only the neighbours away left `clockb` swinging less.

## Fix

The clock buffer's second stage stands beside its first, past the replica's stage-1 copy, and the dummy's second stage beside the dummy's first, next to the replica's sense buffer, in the ring's nmos and pmos rows. `clockb` and `dummyb` join their two rows by a Metal5 riser just right of their devices instead of a trunk at the left edge, 19 and 20 fF, and the first stages are 0.9/0.45 µm, three times the minimum, the dummy alike. `divider_clock` now runs from the ring's rows to its port's trunk, 64 fF, half of it to `repl`, which switches with it.

Figures of sim 82d0705: area 193995 µm² (196027 before), wiring 6262 fF (6429), ph0 43.54 fF and the replica's node 43.82 fF (42.88 and 43.17), 0.29 fF apart. The highest frequency at range 2 is 1.2031, 1.0011 and 1.3969 GHz at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c (1.2119, 1.0074 and 1.4079 before), so the slow corner clears its row by 0.1 % and the swing there clears 0.9 by 0.03. DRC, LVS and pex passed and the fault `ring_core_via_missing` was caught.

The first stage's size is in `spice/ring.sp`, so the IP's schematic benches see the larger load on ph0 and the replica's node too; they were not rerun.
