# Drawn core's merged netlist

## Design

Magic extracts the drawn core as a capacitance-only netlist in which every finger of a transistor is a device of its own, 1195 fingers in all, beside 3372 coupling capacitors. Under ngspice's default sparse solver the coupling capacitors blow up the fill-in of the factorization, and the many fingers cost device evaluation, so the drawn core simulated about sixteen times slower than the schematic. The build therefore writes the netlist that the benches simulate from Magic's, and the benches that hold the drawn core run KLU (`.option klu`).

`layout/merge_fingers.py` reads Magic's flat netlist and writes the merged one. Transistors that share their gate, bulk, drain and source (either way round), model, W, L and every other parameter except the junction geometry and m become one device, whose m is the sum of theirs. Their junction areas and perimeters are summed, a finger drawn the other way round adding its source side to the drain side, and divided by the new m, since Magic can put a shared diffusion's whole area on one finger and none on its neighbours. Every capacitor and resistor, the kit's resistors and MIM capacitor called as subcircuits, comments, the subcircuit's header and its end are written as they were read. The script stops with a message and a non-zero exit on a missing or empty file, a netlist without exactly one `.subckt` and one `.ends`, a line that is no element, a subcircuit call of a model it does not know, a transistor without four terminals, W or L, and a size that is not a number.

| Target | Writes |
|---|---|
| `make layout` | `build/ring_core.gds` and `build/ring_core_schematic.sp`, the schematic for LVS |
| `make merged` | `build/extracted/ring_core.spice` by `signoff extract`, then `build/ring_core_merged.spice` |

`make signoff` makes `merged` first, and the build step of `make test` makes `deps logic layout merged`. The cell's `extracted` key in `signoff/ring_core.toml` names the merged netlist through the entry `merged` of its `[vars]`. `signoff extract` refuses a configuration whose `extracted` file does not exist yet, so the extraction runs with `-D merged=`, which leaves the key empty, and writes its logs to `build/signoff/ring_core_extract`, since signoff empties its log folder first. The extraction stops on a layout that does not match its schematic and then leaves no netlist, so a merged netlist is never written from a wrong drawing.

The pex check takes the merged netlist because it matches the schematic and holds all of Magic's wiring capacitance (5807 fF).

## Core bench

The core bench runs its deck under KLU on the netlist that signoff hands it, which is the merged one, and then the same deck on Magic's own netlist, `build/extracted/ring_core.spice` under the project's root, under the same solver. It prints both netlists' frequencies at the highest and the lowest code (`f_high_magic_ghz`, `f_low_magic_ghz`) and their difference in percent (`f_high_merge_difference_pct`, `f_low_merge_difference_pct`), and fails when either differs by more than 0.1 % or Magic's netlist is missing. Run on the schematic (`--schematic`), the bench prints that it compares nothing. The wiring on ph0 and the replica's node is read from the merged netlist, whose capacitors are Magic's.

## Results

| Netlist | Transistors | Capacitors | Circuit equations |
|---|---|---|---|
| Magic's | 1195 | 3372 | 5525 |
| merged | 197 | 3372 | 2531 |

The equations were counted by ngspice (`rusage all`) at the operating point of the core bench's deck at tt_1v20_25c, on the netlists that commit fd6d611 builds. The review counted 1074 for the schematic.

With the range select and the supply's decoupling (commit 98d2c13), Magic's netlist holds 1205 transistors and 3507 capacitors, and the merged one 205 transistors beside the same capacitors. Both keep 41 cap_cmim, 24 rppd and 192 rsil segments as drawn. The 40 decoupling tiles stay 40 devices, which simulate as the schematic's one device with m = 40, and LVS compares them by their summed area, so the merge leaves them alone.

| Corner | f_high, Magic's (GHz) | f_high, merged (GHz) | Difference (%) | f_low, Magic's (GHz) | f_low, merged (GHz) | Difference (%) |
|---|---|---|---|---|---|---|
| tt_1v20_25c | 1.2211 | 1.2211 | -0.0002 | 0.4885 | 0.4885 | -0.0001 |
| ss_1v14_125c | 1.0054 | 1.0054 | -0.0003 | 0.4999 | 0.4999 | -0.0001 |
| ff_1v26_m40c | 1.4363 | 1.4363 | -0.0002 | 0.5128 | 0.5128 | -0.0000 |

The frequencies are from `signoff run signoff/ring_core.toml` on commit fd6d611 (core fd6d611), which ended SIGNOFF PASS with DRC, LVS, pex, `core_range_high` at all three corners and the fault `ring_core_via_missing` caught by LVS. `signoff sim signoff/ring_core.toml core --corner NAME` at each corner, on the same bench and netlists before that commit, printed the same figures. The merged netlist's frequencies equal those that the previous sign-off run read on Magic's netlist under the sparse solver (core b4305ca below).

Magic gives 140 fingers `as=0`. For those the kit computes its own junction areas and perimeters and ignores the `ad` given, so Magic's own netlist simulates 1126 µm² of junction area where the merged netlist, which sums the drawn areas, simulates 1110 µm². The difference does not show in the frequencies above.

## Run times

| Run | Core bench, one corner (s) | Sign-off run, processor time (core-minutes) |
|---|---|---|
| core b4305ca: Magic's netlist, sparse solver | 236 (tt), 230 (ss), 241 (ff) | 12.1 |
| core fd6d611: merged under KLU, with Magic's beside it under KLU | 107 (tt), 100 (ss), 108 (ff) | 5.1 |
| core 98d2c13: as fd6d611, with the range 3 and range 0 runs on the merged netlist alone | 131 (tt), 126 (ss), 133 (ff) | 6.8 |

A bench run's time is that from its command file to its last log line, as the core-minutes of CI count it, and the sign-off run's is the user and system time of `signoff run signoff/ring_core.toml` and every process it started (`/usr/bin/time -v`). Core b4305ca is the same command on a copy of the tree of b4305ca, whose configuration had no `extracted` key. Both runs simulated the three corners at once on 8 cores shared with other simulations, at a load of 4 to 6. Inside the runs of core fd6d611 the merged netlist took 24 to 27 s and Magic's 75 to 81 s, both under KLU, so the comparison is about three quarters of the bench's time. On a quiet machine the review had measured 8.6 s merged and 37 s on Magic's netlist under KLU, and 122 s on Magic's under the sparse solver.

## Faults in the drawn core

The fault `ring_core_via_missing` leaves a via out of the drawing script, and its build `make -s -B layout` redraws the core in the fault's copy, where LVS fails. Its build cannot go on to `merged`, because the extraction refuses the mismatched layout and signoff counts a failed build as no catch (tried with `make -s -B layout merged`: "the fault's build failed, which is no catch"). A planted circuit fault in a drawn block must rebuild the drawing, the extraction and the merge from the patched schematic (`make -s -B layout merged`), and its patch must keep the block's ports so that the extraction still matches. The drawn core has no circuit fault of its own yet, and the IP's circuit faults patch blocks that the IP's configuration still simulates from their schematics.
