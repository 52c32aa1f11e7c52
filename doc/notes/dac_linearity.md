# Frequency against DAC current was far from linear

## What failed

With a plain diode as the DAC's mirror device the ring frequency rose only as about the 0.6th power of the DAC current. A linear current DAC would then have given coarse steps five times larger at code 0 than at code 31, far outside the DNL limit, and a fine range too small for the bottom band.

## Cause

Each stage keeps a fixed delay that does not scale with the starve current (inverter switching and slope), about 0.38 ns of the period at typical.

## Fix

The mirror device sits on a series NMOS with its gate at vdd, the pull-down stack of a NAND cell with one input fed back from nbias and the other tied high. The series device's drop makes the mirror device's gate-source voltage fall as nbias rises, so the ring's current grows faster than the DAC's. The frequency is then close to proportional to code plus an offset of 16 units. The NAND's feedback PMOS of the cited DAC was left out, because its current falls as nbias rises and would bend the curve the wrong way here.

## Run

Scratch decks of the ring with the mirror device fed by a swept current, at tt_1v20_25c.
