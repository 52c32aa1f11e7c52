# Drawn ring core

## What is drawn

`layout/ring_core.py` draws the whole ring core of `spice/ring_core.sp` from the kit's PCells: the ring with its injection stage, replica, trim and sense buffers, the fine bank and the coarse DAC with its reference, resistors and MIM capacitor. Devices stand in rows of one kind, nmos, pmos or resistors, with substrate and well ties at least every 18 µm. Each terminal rises on Metal3 to a Metal4 track of its net in the channel above its row, and nets that reach more than one row or leave the core meet on Metal5 trunks at the left edge, where every port is labelled. Wide and many-fingered devices are split into PCells of at most 14 µm, which LVS merges again.

| Rows, bottom up | Devices |
|---|---|
| 1 to 2 | fine bank drivers, nmos then pmos |
| 3 | fine bank units on ph2, a shorted dummy at each end |
| 4 to 5 | ring stages 1 and 2, stage 0 with its window gates, the replica beside it in the same order, the replica's load and the bias devices, nmos then pmos |
| 6 to 7 | the copy of the trim's units on ph0, the replica's trim units (five bits and an equivalent at code 16 when this note was written, six bits and a copy held at code 28 since) |
| 8 to 9 | second sense buffer stages and trim drivers, nmos then pmos |
| 10 to 11 | DAC switches, DAC units with a shorted dummy at each end |
| 12 to 17 | DAC reference mirrors, start-up and bit inverters |
| 18 to 19 | MIM capacitor on nbias, the reference's rppd and rsil resistors |

The injection stage and the replica each carry their own first sense buffer stage, placed between the stage and its window gates, so that ph0 and the replica's node see the same devices in the same order.

## Checks

The configuration `signoff/ring_core.toml` runs on `build/ring_core.gds`, written by `python3 layout/ring_core.py build/ring_core.gds`. LVS compares the drawing with `build/ring_core_schematic.sp`, which `make layout` writes from the four schematic files with their wire estimates (`cw_*`) left out, since the drawn wires replace them and LVS refuses them as ideal capacitors. A whole sign-off run passed in a copy of the project whose three block schematics had their wire estimates removed: DRC with no violation, LVS matched, extraction, `core_range_high` at all three corners, and the fault `ring_core_via_missing`, which LVS catches as a MIM top plate off nbias. In the project itself, `signoff run signoff/ring_core.toml --only drc,lvs,pex` and `--only faults` passed on the written schematic.

| Figure | Value |
|---|---|
| ring_core.area_um2 | 95512 |
| ring_core.wiring_fF | 5139 |

## Frequency, drawn against schematic

The bench `core` runs the extracted core alone with its codes from kit buffers and the tuning bench's loads, and times 8 cycles of ph1 after 8 for settling. The schematic figures are those of the tuning bench in the project's last sign-off run.

| Corner | f_high schematic (GHz) | f_high drawn (GHz) | f_low schematic (GHz) | f_low drawn (GHz) |
|---|---|---|---|---|
| tt_1v20_25c | 1.598 | 1.2597 | 0.634 | 0.5054 |
| ss_1v14_125c | 1.309 | 1.0347 | 0.660 | 0.5171 |
| ff_1v26_m40c | 1.877 | 1.4877 | 0.645 | 0.5299 |

The drawn core runs at 0.78 to 0.82 of its schematic. The slow corner's highest frequency clears the 1.0 GHz row by 3.5 %.

## Wiring on the ring's nodes

| Node | Extracted wiring (fF) |
|---|---|
| ph0 | 37 |
| ph1 | 12 |
| ph2 | 58 |
| replica node | 59 |

The replica's node carries 22 fF more than ph0, which the replica's trim has to take up in the whole IP. The bench took about 11 minutes of one core a corner when this note was written, nearly all of it in the extracted devices, since Magic's netlist holds each finger as its own transistor. It now simulates that netlist with its parallel fingers merged, under KLU, as the note on the drawn core's merged netlist describes.
