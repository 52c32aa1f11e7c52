# Ring frequency settled slowly after a coarse carry

## What failed

The bias bench stepped the coarse code from 15 to 16 and back at fine code 64. At tt_1v20_25c the ring's frequency came within 0.05 % of its final value only 102 ns after the step up and 114 ns after the step down, against 100 ns. Right after each step it overshot by 7 to 10 %, and a tail of about 0.4 % then decayed with a time constant near 35 ns.

## Cause

Each DAC unit was switched by opening its drain. An idle unit's drain rose to vdd and a selected one fell back to nbias plus a switch's gate-source voltage, so a carry swung the drains of all 31 bit units at once. Their gate-drain charge landed on pref, the gate line of 46 units, which the reference's diode recharges slowly.

## Fix

Every unit now steers its current either to the output or to a dump, a copy of the output's NAND mirror stack, through a pair of switches driven by two local inverters. The unit never stops conducting and its drain moves by the small difference between nbias and the dump's voltage. The same steps settle in 21 and 20 ns at tt_1v20_25c, 27 and 25 ns at ss_1v14_125c and 17 and 15 ns at ff_1v26_m40c. The coarse bands did not move by more than 0.01 %.

## Run

The bias bench on scratch copies of the DAC at the three corners, before and after the change.
