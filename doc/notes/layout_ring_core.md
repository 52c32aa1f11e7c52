# Drawn ring core

## What is drawn

`layout/ring_core.py` draws the whole ring core of `spice/ring_core.sp` from the kit's PCells: the ring with its injection stage, replica, trim and sense buffers, the fine bank, the coarse DAC with its reference, range select, resistors and MIM capacitor, and the supply's MIM decoupling. Devices stand in rows of one kind, nmos, pmos or resistors, with substrate and well ties at least every 18 µm. Each terminal rises on Metal3 to a Metal4 track of its net in the channel above its row, and nets that reach more than one row or leave the core meet on Metal5 trunks at the left edge, where every port is labelled. The node between the two stages of the divider's clock buffer, and of its dummy, joins its two rows by a Metal5 riser beside its devices instead (`layout_divider_clock.md`). Wide and many-fingered devices are split into PCells of at most 14 µm, which LVS merges again.

| Rows, bottom up | Devices |
|---|---|
| 1 to 2 | fine bank drivers, nmos then pmos |
| 3 | fine bank units on ph2, a shorted dummy at each end |
| 4 to 5 | ring stages 1 and 2, stage 0 with its window gates, the replica beside it in the same order, the replica's load and the bias devices, nmos then pmos |
| 6 to 7 | the copy of the trim's units on ph0, the replica's trim units (five bits and an equivalent at code 16 when this note was written, six bits and a copy held at code 28 since) |
| 8 to 9 | second sense buffer stages and trim drivers, nmos then pmos |
| 10 to 11 | DAC switches, DAC units with a shorted dummy at each end |
| 12 to 17 | DAC reference mirrors, start-up, bit and range inverters, the output mirror's stack with its two switched copies and the dump's stack |
| 18 to 19 | MIM capacitor on nbias, the reference's rppd and rsil resistors |
| above | the supply's MIM decoupling, 40 tiles of 40 µm × 40 µm |

The injection stage and the replica each carry their own first sense buffer stage, placed between the stage and its window gates, so that ph0 and the replica's node see the same devices in the same order.

## Supply decoupling

The 96 pF between `vdd_ring` and `vss_ring` is drawn as 40 cmim PCells of 40 µm × 40 µm, which the schematic names as one device with m = 40 and LVS compares by their summed area (64000 µm² on both sides). The kit allows 5625 µm² a MIM device. The tiles stand in rows of six, the last of four, on a 42 µm pitch above the last device row and the trunks. Their bottom plates join in one Metal5 sheet, into which the `vss_ring` trunk runs, widened to the left under the array. The top plates join in one TopMetal1 sheet, which comes down to a Metal5 pad on the end of the `vdd_ring` trunk through 90 TopVia1. Both trunks end at their port labels, so the decoupling stands at the pins.

The array is not drawn over the rows, because its Metal5 bottom plate would lie over the Metal4 tracks of ph0, ph1, ph2 and the replica's node and load them further, while the slow corner's highest frequency clears its row by less than 1 %. Beside the rows it adds no wiring to the ring's nodes, and the core's area grows from 105972 µm² (core 700c069) to 196027 µm².

Note that the rows take their supply from the trunks over 0.3 µm Metal4 tracks, whose resistance the capacitance-only extraction does not see, so no bench shows how much of the decoupling reaches the devices.

## Checks

The configuration `signoff/ring_core.toml` runs on `build/ring_core.gds`, written by `python3 layout/ring_core.py build/ring_core.gds`. LVS compares the drawing with `build/ring_core_schematic.sp`, which `make layout` writes from the four schematic files with their wire estimates (`cw_*`) left out, since the drawn wires replace them and LVS refuses them as ideal capacitors. A whole sign-off run passed in a copy of the project whose three block schematics had their wire estimates removed: DRC with no violation, LVS matched, extraction, `core_range_high` at all three corners, and the fault `ring_core_via_missing`, which LVS catches as a MIM top plate off nbias. In the project itself, `signoff run signoff/ring_core.toml --only drc,lvs,pex` and `--only faults` passed on the written schematic.

| Figure | At first drawing | With the range select and decoupling |
|---|---|---|
| ring_core.area_um2 | 95512 | 196027 |
| ring_core.wiring_fF | 5139 | 6429 |

The second column is from `signoff run signoff/ring_core.toml` on commit 98d2c13 after `make -B layout merged` (core 98d2c13; commit 0f37c70 gave the same figures), which ended SIGNOFF PASS with DRC, LVS (208 devices and 33 ports), pex, `core_range_high` at all three corners and the fault `ring_core_via_missing` caught by LVS. The drawing with the six-bit trim had 5807 fF (core 700c069). Of the present wiring, 430 fF lie directly between `vdd_ring` and `vss_ring`, mostly the TopMetal1 sheet over the Metal5 sheet around the tiles, and 302 fF on the range lines and their inverters' outputs, which run to trunks at the left edge.

| Corner, core 98d2c13 | f_high, range 2 (GHz) | f_low, range 2 (GHz) | f_high, range 3 (GHz) | f_low, range 0 (GHz) |
|---|---|---|---|---|
| tt_1v20_25c | 1.2119 | 0.4776 | 1.4545 | 0.3148 |
| ss_1v14_125c | 1.0074 | 0.4933 | 1.0988 | 0.3325 |
| ff_1v26_m40c | 1.4079 | 0.4950 | 1.8635 | 0.3234 |

Magic's netlist gave the same range 2 frequencies within 0.0003 %. ph0 and the replica's node carry 42.88 and 43.17 fF of wiring, 0.30 fF apart, as before the range select.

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
