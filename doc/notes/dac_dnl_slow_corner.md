# Coarse DNL at the slow corner

## What failed

The DNL bench reads range 2 at fine 64 at tt_1v20_25c alone. Read from the tuning bench's band tables at every corner and range (rows `dac_dnl_bands_high` and `dac_dnl_bands_low`, nominal devices, sims aa26915), the DNL reached +1.66 LSB at ss_1v14_125c in range 3 and +0.89 LSB in range 2, and +0.93 LSB at tt_1v20_25c in range 3. Each worst step was the first, from code 0 to 1. In range 3 at ss_1v14_125c the steps fell from 36 MHz at code 0 to 3 MHz at code 31.

## Cause

The ring's frequency flattens as its current rises toward what an unstarved stage carries. With the starve devices and the DAC's mirror fully on, the ring ran at 1.385 GHz at ss_1v14_125c, and range 3's top code reached 1.328 GHz, 96 % of it. The DAC's steps are even in current, so the steps in frequency shrank along the whole range. The schematic's pull-up is weaker than the drawn core's, because the kit's model gives a single 20 µm finger less current per µm than the fingers of 5 µm that the drawing uses.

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
| as above, switched units 0.5 | +0.68 | +0.33 | two stable points at ff_1v26_m40c N = 10 and tt_1v20_25c N = 8 |
| starve pmos at 1.33 times the diode, switched units 0.5 | +0.77 | +0.37 | drawn core short of 1.0 GHz at ss_1v14_125c |

Wider starve nmos gave the stages larger source nodes, whose charge at each switch made the lowest bands at ff_1v26_m40c uneven, so only the pmos changed.

## Status

No fix is in the design, and `dac_dnl_bands_high` is open. The last three attempts, with the tuning bench at the three corners on scratch copies, were these.

- Starve pmos and pbias diode in 5 µm fingers at 1.5 times the diode, switched DAC units 0.6 of an always-on unit: +0.81 LSB at ss_1v14_125c range 3.
- The same with switched units 0.5: every range within ±0.8 LSB at every corner (at most +0.68), band overlap at least 60.4 %, fine step at most 0.0936 %, and the drawn core's highest frequency 1.0881 GHz at ss_1v14_125c in range 3, but range 2's top fell to 0.8927 GHz on the drawn core. The loop bench's injection maps then had two falling crossings at ff_1v26_m40c N = 10 (a dip to -0.25 ps at -143 ps) and at tt_1v20_25c N = 8 (-1.59 ps at -127 ps), where one was met before. The model bench at ff_1v26_m40c N = 10 settled on the weak one (beta 0.0158, 85.6 ps integrated).
- The starve pmos at 1.33 times the diode (20 µm in fingers against 15 µm) removed the weak crossing at ff_1v26_m40c N = 10 and kept +0.77 LSB at ss_1v14_125c, but took the schematic's highest frequency there to 1.298 GHz, which the drawn core's loss of about 0.76 puts under 1.0 GHz.

A stronger pull-up moves the injection map's flat retard region across zero, and a weaker one costs the drawn core's reach at the slow corner, so a fix needs the ring's stages to reach further at ss_1v14_125c without a stronger pull-up, such as less load on the ring's nodes.

## Runs

- `signoff sim signoff/ascilo.toml tuning --corner NAME` at the three corners, sims aa26915: the failure.
- The attempts: the tuning bench's band runs at one range and fine 0 by a scratch script, and the whole tuning bench at the three corners for the last three rows, on copies of aa26915 with the cells changed.
- Switched units 0.5 with 1.5 times the diode: the loop bench's preparation at the three corners and both N and the model bench at the three corners, sims 58e260e; `signoff sim signoff/ring_core.toml core` at the three corners, on d25bef9.
- 1.33 times the diode: the injection bench at ff_1v26_m40c N = 10 and the tuning bench at the three corners, on a copy of d25bef9 with the cells changed.
