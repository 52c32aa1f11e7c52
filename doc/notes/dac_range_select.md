# Coarse DAC range select

## What failed

Over the crossings of the corner ranges the lowest band ran from 0.42 to 0.98 GHz and the highest from 1.13 GHz, so no single set of 32 bands reached 800 MHz at the hot crossings with fast passives, nor 1.0 GHz with the drawn core's loss at the cold one with slow passives.

## Cause

The constant-gm current goes as 1/R², so the resistor corner moves the DAC's unit current by about ±40 % independently of the devices, and the ring's frequency follows it.

## Fix

The DAC's output mirror is split into NAND stacks, each a mirror device over a series device, and the series device of two of them is switched by a range line through a local inverter. The stacks that conduct set how much of the DAC's current reaches the ring at every code, as a scaled unit current would. Range 2 holds the former single stack.

The first split scaled each stack's widths by the wanted ratio (ranges at 0.70, 0.79, 1.0 and 1.2 of range 2's current). It moved range 2's nbias 7 mV above the former stack at every code at tt_1v20_25c, and the tuning bench read its lowest band 5.6 % fast and its highest 1.4 % fast. Parallel devices of the kit carry less than one device of their summed width: the 6 µm mirror split into 4 and 2 µm raised nbias by 11.7 mV, and into two of 3 µm by 13.2 mV. The switched stacks were therefore sized in `.op` against the former stack at codes 0, 8, 16, 24 and 31, and range 2 now lies within 0.6 mV of it.

With range 3 at 1.2 the ring reached 1.242 GHz at ss_1v14_m40c, short of the 1.35 GHz that leaves 1.05 GHz after the drawn core's loss, because the frequency rose only 11 % at the top code for 20 % more current. Range 3 alone at 1.2, 1.5 and 1.8 of range 2's stack put the top at 1.241, 1.365 and 1.455 GHz there, with the least overlap at code 0 of 9.3, 8.8 and 10.8 %. Range 3 is now 1.5, and ranges 0 and 1 were moved to about 0.66 and 0.85 so that the four ranges step by similar ratios.

| Range | r1 r0 | Stacks | Current against range 2 |
|---|---|---|---|
| 0 | 0 0 | xmm, xmm0, xmm1 | about 0.66 |
| 1 | 0 1 | xmm, xmm1 | about 0.85 |
| 2 | 1 0 | xmm, xmm0 | 1.0 |
| 3 | 1 1 | xmm | 1.5 |

## Runs

`.op` decks of the DAC alone at tt_1v20_25c against the former stack, and the tuning bench with every range (`signoff sim signoff/ascilo.toml tuning` and `signoff sim bench/crossings.toml tuning`) on the working tree before the commit that carries this note. The three range-3 widths were read from band runs of range 3 alone at ss_1v14_m40c with the tuning bench's run settings. The crossings' figures are in the crossings document.
