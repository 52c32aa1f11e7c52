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

## Ring-side attempts

The last three of the attempts above, with the tuning bench at the three corners on scratch copies, were these.

- Starve pmos and pbias diode in 5 µm fingers at 1.5 times the diode, switched DAC units 0.6 of an always-on unit: +0.81 LSB at ss_1v14_125c range 3.
- The same with switched units 0.5: every range within ±0.8 LSB at every corner (at most +0.68), band overlap at least 60.4 %, fine step at most 0.0936 %, and the drawn core's highest frequency 1.0881 GHz at ss_1v14_125c in range 3, but range 2's top fell to 0.8927 GHz on the drawn core. The loop bench's injection maps then had two falling crossings at ff_1v26_m40c N = 10 (a dip to -0.25 ps at -143 ps) and at tt_1v20_25c N = 8 (-1.59 ps at -127 ps), where one was met before. The model bench at ff_1v26_m40c N = 10 settled on the weak one (beta 0.0158, 85.6 ps integrated).
- The starve pmos at 1.33 times the diode (20 µm in fingers against 15 µm) removed the weak crossing at ff_1v26_m40c N = 10 and kept +0.77 LSB at ss_1v14_125c, but took the schematic's highest frequency there to 1.298 GHz, which the drawn core's loss of about 0.76 puts under 1.0 GHz.

A stronger pull-up moves the injection map's flat retard region across zero, and a weaker one costs the drawn core's reach at the slow corner.

## Fix

The ring stays as it was, and the DAC changes, so that no range runs into the ring's flat end. With 15 always-on units and 31 switched ones each range spanned 3.1 in the DAC's current, from a starved ring to one near its fastest, and range 3 at ss_1v14_125c ended where the ring's frequency hardly follows its current.

- 43 always-on units against the 31 switched ones: a range spans 1.7 in the DAC's current. The output stack, its range sections and the dump are 1.61 times as wide, so that each unit carries 0.62 of the ring current it did.
- The range sections spread the ranges further apart, about 0.45, 0.6, 1.0 and 1.85 of range 2's ring current (read in `.op` by a copy of a starve nmos on nbias, codes 0 to 31, tt_1v20_25c to ss_1v14_125c), where they were about 0.55, 0.8, 1.0 and 1.8 by the same reading, so that the four together still reach both ends at the corners.
- Two fifths of the constant-gm resistance is rsil (12 strips of 193 µm) and three fifths rppd (24 strips of 15.6 µm), where it was one fifth rsil. The ring current at range 3's top code then rises 1.41 times from ss_1v14_m40c to ss_1v14_125c rather than 1.59 times, so range 3's top at the hot slow corner lies 12 % below its former current, off the flat end, while the cold one keeps its reach.

The sections and the unit split were chosen on estimates: the DAC's nbias at every code and range from `.op`, read through the ring's frequency against nbias from the former design's band tables at each corner. On the first transient check the estimate and the tuning bench agreed within 0.05 LSB in the worst range at ss_1v14_125c and tt_1v20_25c. Narrower ranges alone (39 always-on units, the sections as before but range 3 lower) met the DNL at the three corners (+0.69 LSB, band runs at fine 0) but, by the estimate, left the lowest frequency at 1.01 GHz with fast devices and passives at 125 C and the highest at 1.16 GHz with slow ones at -40 C, both at fine 0.

The DAC and its reference draw 0.70 mW at tt_1v20_25c against 0.63 mW before (`.op`, range 2). The benches' time steps and read windows came from a bound on each band's frequency that the former DAC set (0.75 GHz plus 0.05 GHz a code, scaled by range); `bench/lib/bands.py` now holds each range's bound at band 0 and band 31 for the tuning, bias, DNL and model benches. The tuning bench reads its pushing and power at 1.0 GHz in the range that holds 1.0 GHz nearest its middle code, since range 2 no longer holds it at ff_1v26_m40c, and the injection bench's first guess of the coarse code takes about 80 codes for the band's own frequency. The core bench judges the drawn core's highest and lowest frequencies at the extreme ranges, as the tuning bench does, since range 2 alone no longer spans from 0.75 to 1.0 GHz; range 2's ends are printed beside them.

## Runs

- `signoff sim signoff/ascilo.toml tuning --corner NAME` at the three corners, sims aa26915: the failure.
- The attempts: the tuning bench's band runs at one range and fine 0 by a scratch script, and the whole tuning bench at the three corners for the last three rows, on copies of aa26915 with the cells changed.
- Switched units 0.5 with 1.5 times the diode: the loop bench's preparation at the three corners and both N and the model bench at the three corners, sims 58e260e; `signoff sim signoff/ring_core.toml core` at the three corners, on d25bef9.
- 1.33 times the diode: the injection bench at ff_1v26_m40c N = 10 and the tuning bench at the three corners, on a copy of d25bef9 with the cells changed.
- The fix's sizes: DAC-only estimates from `.op` at the three corners and the four crossings through the former band tables, and the tuning bench's band runs at fine 0 on a scratch copy for the first estimate's check, on ed94e59 with the DAC changed.
- The fix, sims 930e11a: `signoff sim signoff/ascilo.toml` of the tuning, bias and DNL benches at their corners, `signoff run signoff/ascilo.toml` without the lock beside it, stopped in its faults after every bench had run, `signoff run signoff/ring_core.toml` (SIGNOFF PASS), and `python3 bench/crossings.py --bench tuning --bench bias`.

## Outcome

In sims 930e11a, and again in CI fa1a295, the DNL from the bands is at most +0.66, +0.65 and +0.47 LSB and at least -0.41, -0.54 and -0.41 LSB at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c, and the DNL bench's ten mismatch samples lie within -0.28 and +0.28 LSB. The band overlap rose to at least 70.4 % and the fine step is at most 0.080 %. The drawn core reaches 1.078 GHz at ss_1v14_125c in range 3. Every row that was met at a corner stays met but the hold at N = 8 at ss_1v14_125c, 38.75 ps against 40.66 ps, where the 800 MHz operating point moved from range 2 at fine 93.7 to range 1 at fine 61.6. At the crossings the lowest frequency with fast devices and passives at 125 C rose to 0.817 GHz, and range 3's DNL with slow devices and fast passives at 125 C is +1.34 LSB (`crossing_reach`, `crossing_dnl`).
