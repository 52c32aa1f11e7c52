# Coarse DAC range select

## What failed

Over the crossings of the corner ranges the lowest band ran from 0.42 to 0.98 GHz and the highest from 1.13 GHz, so no single set of 32 bands reached 800 MHz at the hot crossings with fast passives, nor 1.0 GHz with the drawn core's loss at the cold one with slow passives.

## Cause

The constant-gm current goes as 1/R², so the resistor corner moves the DAC's unit current by about ±40 % independently of the devices, and the ring's frequency follows it.

## Fix

The DAC's output mirror is split into NAND stacks, each a mirror device over a series device, and the series device of two of them is switched by a range line through a local inverter. The stacks that conduct set how much of the DAC's current reaches the ring at every code, as a scaled unit current would. Range 2 holds the former single stack.

The first split scaled each stack's widths by the wanted ratio (ranges at 0.70, 0.79, 1.0 and 1.2 of range 2's current). It moved range 2's nbias 7 mV above the former stack at every code at tt_1v20_25c, and the tuning bench read its lowest band 5.6 % fast and its highest 1.4 % fast. Parallel devices of the kit carry less than one device of their summed width: the 6 µm mirror split into 4 and 2 µm raised nbias by 11.7 mV, and into two of 3 µm by 13.2 mV. The switched stacks were therefore sized in `.op` against the former stack at codes 0, 8, 16, 24 and 31, and range 2 now lies within 0.6 mV of it. The tuning bench reads range 2's lowest band 0.42 % and its highest 0.03 % above the former DAC's at tt_1v20_25c (0.6162 against 0.6136 GHz, 1.5572 against 1.5568 GHz), and its fine step at 0.0735 % against 0.0731 %.

With range 3 at 1.2 the ring reached 1.242 GHz at ss_1v14_m40c, short of the 1.35 GHz that leaves 1.05 GHz after the drawn core's loss, because the frequency rose only 11 % at the top code for 20 % more current. Range 3 alone at 1.2, 1.5 and 1.8 of range 2's stack put the top at 1.241, 1.365 and 1.455 GHz there, with the least overlap at code 0 of 9.3, 8.8 and 10.8 %. Range 3 is now 1.5, and ranges 0 and 1 were moved to about 0.66 and 0.85 so that the four ranges step by similar ratios.

| Range | r1 r0 | Stacks | Current against range 2 |
|---|---|---|---|
| 0 | 0 0 | xmm, xmm0, xmm1 | about 0.66 |
| 1 | 0 1 | xmm, xmm1 | about 0.85 |
| 2 | 1 0 | xmm, xmm0 | 1.0 |
| 3 | 1 1 | xmm | 1.5 |

Range 3 gains less at the top codes than at the bottom because the units run out of headroom there. At ss_1v14_125c and code 31 the DAC alone puts nbias at 0.769 V in range 2 and 0.953 V in range 3, with the units' drains at 0.797 and 0.967 V, 0.17 V below the supply, so the units of range 3's top codes leave saturation. The bias bench's headroom figure must therefore be read at range 3's top codes, and the ring's frequency there grows with its starve devices' gain, not with the DAC's current.

The supply pushing at the 1.0 GHz codes of range 2 (coarse 10, fine 89) fell from 0.558 to 0.538 % for 10 mV at tt_1v20_25c. The stacks' series devices take their gates from the range lines' inverters on the DAC's own supply, and with the inputs held by kit buffers, as the bench held them before, the figure is 0.539 %, so the change is the DAC's.

## Runs

`.op` decks of the DAC alone at tt_1v20_25c against the former stack, and the tuning bench with every range (`signoff sim signoff/ascilo.toml tuning` and `signoff sim bench/crossings.toml tuning`) on the working tree before the commit that carries this note. The three range-3 widths were read from band runs of range 3 alone at ss_1v14_m40c with the tuning bench's run settings. The crossings' figures are in the crossings document.
