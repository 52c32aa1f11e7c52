# Cost of the drawn core in the IP's benches

## Configuration

The IP's configuration simulates the ring, the coarse DAC and the fine bank from their schematics. The drawn core (cell `ring_core`) holds all three, so a configuration that simulates it lists `ring_core` as a cell in their place, with schematic `build/ring_core_schematic.sp`, layout `build/ring_core.gds`, parasitics `"c"` and the merged netlist `build/ring_core_merged.spice` as its extraction, and every bench's cell list names `ring_core` where it named the three. The delay and pulse benches keep the schematic DAC, which they use as a bias source only. The costs below were measured on a scratch copy of `signoff/ascilo.toml` made that way under `build/scratch/`, which is no sign-off configuration and is not committed.

The benches run on such a netlist as follows.

| Bench code | Schematic cells | Drawn core |
|---|---|---|
| `spice.deck` | includes `spice/ring_core.sp` | leaves out every schematic of `spice/` whose subcircuits the run's netlist already defines |
| `spice.core_node` | `xdac.pref` | `xdac_pref`, the flat extraction's name |
| `ip.reference_nodes` (the injection bench's `.nodeset` of the constant-gm reference) | `xdut.xcore.xdac.pref` | `xdut.xcore.xdac_pref` |
| bias bench, start from a supply ramp | the coarse DAC alone | the whole core at code zero, trim 32, since the extraction holds no DAC of its own; the probe is `xcore.xdac_rs` |

The injection map takes a second dense round around the dense points' own crossing when fewer than three points lie within the 50 ps fit span of it. The drawn core's map bends near its crossing. Its coarse points put the stable point at 329 ps, the dense points found it at 348 ps, and only two points lay within the span, so the loop bench stopped with "only 2 branch points within 50 ps of the stable point at 348.1 ps" (loop, drawn core, on eef42d4). The schematic's map never takes the second round. With the schematic cells every bench writes the same decks as before, which was compared deck for deck for the tuning and bias decks, the IP's deck and the characterisation's core and chain decks, and the unit tests in `tests/test_drawn_core.py` and `tests/test_injection.py` hold both cases.

## Run times

Every run is `signoff sim CONFIG BENCH --corner tt_1v20_25c`, with `--at ndiv=N` for the loop and the model, and `--samples 2` for the DNL bench, since signoff takes no single sample. A run's time is that from its command file to its last log line, as CI counts it. The runs took one core each, three at a time (four for about a minute), on 8 cores shared with other simulations at a load of 3 to 7. The runs of the tuning bench and the model bench at N = 8 on the drawn core, and the loop bench on the schematic, are sim eef42d4. Every other run is sim d8d5e38. The bench code of the two commits differs only in the map's second round.

| Bench | Schematic (s) | Drawn core (s) | Drawn / schematic |
|---|---|---|---|
| tuning | 221 | 374 | 1.69 |
| dnl, one sample | 87 | 111 | 1.28 |
| bias | 120 | 345 | 2.88 |
| model, N = 8 | 148 | 471 | 3.18 |
| model, N = 10 | 154 | 442 | 2.87 |
| agreement | 324 | 365 | 1.13 |
| loop, N = 10 | 1406 | 162, failed (see below) | |

In the bias bench the settling deck took 119 s on the schematic and 149 s on the drawn core. The start deck took 1 s for the DAC alone and 195 s for the whole core, whose ring runs through the 1.5 µs of the ramp.

In the model bench the three noise decks run ngspice's sparse solver, since ngspice has no noise analysis under KLU. On the drawn core the ring's noise deck took 265 s (N = 8) and 253 s (N = 10), against 15 s on the schematic, and the three noise decks together took 57 % of the drawn bench. The other decks took 195 and 181 s against 131 and 136 s, about 1.4 times the schematic's.

The loop bench on the drawn core stopped after 162 s (see below), so its whole cost was not measured. The decks that it had run took about what the schematic's same decks took, under the same load.

| Loop bench decks at tt_1v20_25c, N = 10 | Schematic (s) | Drawn core (s) |
|---|---|---|
| short runs from the operating point, the coarse search and the fine settling (6 decks) | 30.3 | 18.6 |
| free runs at the trim's ends and the calibration's free run (3 decks) | 26.0 | 24.0 |
| steady injection at mid trim (68 ns) | 39.1 | 39.2 |
| injection session (12 and 15 transients) | 66 | 60 |

The steady, locked and acquisition runs are transients of the same IP, so the loop bench is taken at the schematic's cost in the estimate below, within about 10 %.

## Figures that the runs printed

| Figure | Schematic | Drawn core |
|---|---|---|
| tuning f_low_ghz, f_high_ghz | 0.6136, 1.5568 | 0.5051, 1.2506 |
| tuning overlap_min_pct (at coarse code) | 29.78 (0) | -18.83 (0), band_overlap missed |
| tuning fine_range_min_pct, coarse_step_max_pct | 6.73, 5.97 | 3.82, 5.95 |
| tuning fine_step_max_pct, power_1ghz_mw, pushing_pct | 0.0731, 1.448, 0.558 | 0.055, 2.175, 0.734 |
| dnl dnl_max_lsb, dnl_min_lsb (2 samples) | 0.3488 to 0.3498, -0.4054 to -0.3954 | 0.2713 to 0.3139, -0.3691 to -0.3433 |
| dnl dnl_lsb_mhz | 27.83 to 28.26 | 22.67 to 22.93 |
| bias settle_ns, start_us, reference_v | 16.7, 0.034, 0.116 | 32.1, 0.06, 0.1156 |
| model N = 8 ij_rms_ps, pj_fallback_ps, track_bw_mhz, lock_time_us | 6.142, 1.445, 8.027, 12.26 | 6.389, 1.136, 6.017, none |
| model N = 10 ij_rms_ps, pj_fallback_ps, track_bw_mhz, lock_time_us | 5.11, 0.95, 7.61, 12.23 | 5.715, 0.724, 5.293, none |
| model N = 8 and 10 beta, hold_ps, reach_ps | 0.390 and 0.375, 32.6 and 34.4, 220 and 244 | 0.312 and 0.281, 58.2 and 41.7, 0 and 0 |
| agreement phase_step_err_pct, word_step_err_pct | 1.41, 3.57 | 5.33, 18.86 |
| loop coarse, fine, f_ring_ghz | 10, 89, 0.9994 | 19, 46, 1.0005 |
| loop beta, hold_ps, lock_offset_ps, window_close_ps | 0.399, 38.09, 214.6, 224.6 | 0.325, 20.20, 348.3, 276.9 |
| loop locked, det_jitter (ps), ref_spur (dBc), power (mW) | 1, 5.18, -65.71, 2.035 | not measured |

The model bench on the drawn core printed no lock time, because "the sense flop's hit window does not hold injection's stable point, so the logic cannot lock".

## Failures on the drawn core

- **Loop bench, sense window.** The loop stopped in the trim's calibration with "calibrate_steady: an injected cycle missed the sense flop's reach". The drawn ring's stable point lies 348 ps after the injection edge, 71 ps past the injection window's close, where the sense flop never hits (every map point from 296 ps on read hit 0). On the schematic the stable point lies 10 ps before the close. The later issue must move the drawn core's locked phase back into the sense window, or the window onto it, before the loop can run. The model bench reads the same fault as a reach of 0.
- **Tuning bench, band overlap.** The drawn fine bank spans 3.8 % of its band against 6.7 % on the schematic, less than the coarse step of 6 %, so adjacent coarse bands leave gaps (-18.8 % at code 0) and `band_overlap` (at least 5 %) is missed. The likely cause is the ring's own wiring capacitance, which lowers the fine bank's share of the load.
- **Model bench, noise deck.** The ring's noise deck takes 253 to 265 s a run under the sparse solver on the drawn core, seventeen times the schematic's.
- **Faults.** `fine_bit6_on_ph1` patches `spice/fine_bank.sp` and `wide_reference_branch` patches `spice/ring.sp`. On the drawn core these schematics are no longer simulated, so each fault must rebuild the drawing, the extraction and the merge from the patched schematic (`make -s -B layout merged`), and the drawing must follow the patch, as described for circuit faults in the drawn core's merged netlist note.

## Expected sign-off cost

The estimate takes the core-minutes of the IP's sign-off run in CI 6e4a7d3 (the README's part table) and scales each bench by its ratio at tt_1v20_25c above, taking the same ratio at the other corners. The loop bench is taken at the schematic's cost. The faults' rebuilds are not counted.

| Part | Schematic, CI 6e4a7d3 (core-minutes) | Drawn core, expected (core-minutes) |
|---|---|---|
| tuning | 16 | 27 |
| dnl | 20 | 26 |
| loop | 111 | 111 |
| model | 23 | 69 |
| agreement | 22 | 25 |
| bias | 9 | 26 |
| logic, flow | 13 | 13 |
| fault fine_bit6_on_ph1 (tuning) | 14 | 24 |
| fault lost_on_16_signs (logic) | 1 | 1 |
| fault wide_reference_branch (model) | 10 | 30 |
| the IP's sign-off run | 239 | about 352 |
| `.ci/run`, processor time | 257 | about 370 |

The IP's sign-off run would take about 350 core-minutes against the plan's 190 and CI's best of 211, and `.ci/run` about 370 against 220 and CI's best of 227. The extra 113 core-minutes come from the model bench and its fault (66, mostly the noise deck under the sparse solver), the bias bench's start with the whole core (17) and the tuning bench and its fault (21).

## Not run

The loop bench's runs in lock, its acquisition and its N = 8 run were not reached on the drawn core, so det_jitter, ref_spur, locked and power have no drawn figures, and the loop's cost on the drawn core is an estimate from the decks it ran. The injection, supply-step, delay, pulse and receiver benches were not run. No bench ran at ss_1v14_125c or ff_1v26_m40c, the DNL bench ran 2 mismatch samples of the 10, and no fault was run on the drawn core.
