# Coarse DNL at the slow corner

## What failed

The DNL bench reads range 2 at fine 64 at tt_1v20_25c alone. Read from the tuning bench's band tables at every corner and range (rows `dac_dnl_bands_high` and `dac_dnl_bands_low`, nominal devices, sims aa26915), the DNL reached +1.66 LSB at ss_1v14_125c in range 3 and +0.89 LSB in range 2, and +0.93 LSB at tt_1v20_25c in range 3. Each worst step was the first, from code 0 to 1. In range 3 at ss_1v14_125c the steps fell from 36 MHz at code 0 to 3 MHz at code 31.

## Cause

The ring's frequency flattens as its current rises toward what an unstarved stage carries. With the starve devices and the DAC's mirror fully on, the ring ran at 1.385 GHz at ss_1v14_125c, and range 3's top code reached 1.328 GHz, 96 % of it. The DAC's steps are even in current, so the steps in frequency shrank along the whole range. The pull-up was weaker than drawn in the schematic, because the kit's model gives a single 20 µm finger less current per µm than fingers of 5 µm, and the drawn core already used fingers.

## Attempts

Each was read with the tuning bench's band runs at fine 0 on scratch copies of the cells, on aa26915. Figures are the largest DNL in LSB at ss_1v14_125c range 3, then tt_1v20_25c range 3.

| Change | ss r3 | tt r3 | Note |
|---|---|---|---|
| as built | +1.64 | +0.91 | |
| degeneration devices twice as long | +2.48 | +1.50 | more expansion lifts code 0 into the flat part |
| starve pmos and pbias diode doubled, 5 µm fingers | +1.40 | +0.68 | |
| as above, starve nmos and every nbias mirror doubled | +1.03 | +0.50 | a low-swing mode at codes 0 to 7 at ff_1v26_m40c range 0 |
| pmos doubled, nmos and mirrors 1.5 times | +1.11 | +0.54 | |
| as above, switched units 0.6 of an always-on unit | +0.66 | +0.31 | ff_1v26_m40c ranges 0 and 1 at -1.38 and +1.70, fine step 0.1087 % |
| starve pmos in 5 µm fingers at 1.5 times the pbias diode, switched units 0.6 | +0.81 | +0.40 | |
| as above, switched units 0.5 | +0.68 | +0.33 | kept |

Wider starve nmos gave the stages larger source nodes, whose charge at each switch made the lowest bands at ff_1v26_m40c uneven, so only the pmos changed.

## Fix

The starve pmos and the pbias diode are drawn in the schematic as fingers of 5 µm, the starve devices at 1.5 times the diode, which raises the fastest frequency at ss_1v14_125c. Each switched DAC unit is half an always-on unit, so that each range spans less of the ring's current and stays clearer of its flat part. With the tuning bench on scratch copies the DNL from the band tables is at most +0.68 and at least -0.44 LSB at every corner and range, the band overlap at least 60.4 %, and the largest fine step 0.0936 % at ff_1v26_m40c (0.0898 % before). The lowest frequency rose from 0.434 to 0.462 GHz and the highest from 1.395 to 1.438 GHz at ss_1v14_125c.

## Runs

- `signoff sim signoff/ascilo.toml tuning --corner NAME` at the three corners, sims aa26915: the failure.
- The attempts: the tuning bench's band runs at one range and fine 0 by a scratch script, and the whole tuning bench at the three corners for the last two rows, on copies of aa26915 with the cells changed.
