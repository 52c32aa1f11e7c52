# Fraction units in the drawn ring core

## Placement

The fine bank's two fraction units are drawn as copies of bit 0. Their local buffers and drivers stand in the two driver rows right after bit 0's, and their varactors stand in the unit row right after bit 0's unit, so the row still ends in a shorted dummy on each side. They are wired like every other device, and fx0 and fx1 are labelled on their trunks at the left edge like f0 to f6.

The units were first drawn at the right end of their rows. There each of their nets ran a track across the whole row to its trunk and carried about twice the wiring of bit 0's nets. The logic switches the fraction units every reference period, while the bits change rarely, so they were moved next to bit 0. Both placements passed DRC, LVS and extraction in `signoff run signoff/ring_core.toml`.

| Net | At the row ends (fF) | Beside bit 0 (fF) | Bit 0's net (fF) |
|---|---|---|---|
| fx0, fx1 | 81, 85 | 26, 29 | 19 |
| local buffer output | 101, 106 | 43, 48 | 35 |
| driver output | 153, 104 | 74, 75 | 63 |

## Results

The figures before are from `signoff run signoff/ring_core.toml --only spec` on an export of commit a2ee0d2, whose frequencies, area and extracted wiring equal the README's. The figures after are from the whole run `signoff run signoff/ring_core.toml` on the units placed beside bit 0, which ended SIGNOFF PASS with the fault `ring_core_via_missing` caught by LVS.

| Figure | Before | After |
|---|---|---|
| ring_core.area_um2 | 95512 | 100121 |
| ring_core.wiring_fF | 5139 | 5443 |
| ph2 wiring (fF) | 57.7 | 59.7 |

The core grew 9.8 µm in height, since the channels above the driver rows and the unit row each carry a track for every new net, and 5.4 µm in width for the four new trunks. The wiring on ph0, ph1 and the replica's node did not change.

| Corner | f_high before (GHz) | f_high after (GHz) | f_low before (GHz) | f_low after (GHz) |
|---|---|---|---|---|
| tt_1v20_25c | 1.2597 | 1.2483 | 0.5054 | 0.5015 |
| ss_1v14_125c | 1.0347 | 1.0254 | 0.5171 | 0.5130 |
| ff_1v26_m40c | 1.4877 | 1.4747 | 0.5299 | 0.5255 |

The core runs 0.8 to 0.9 % slower at every corner. The bench ties fx0 and fx1 low, so both units load ph2 with their channels on, and ph2 carries 2 fF more wiring for their gates. The slow corner's highest frequency now clears the 1.0 GHz row by 2.5 %, against 3.5 % before. With the units at the row ends the frequencies were within 0.2 % of these.
