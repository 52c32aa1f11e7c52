# Calibrating the sense in steady injection

The injection and loop benches find the calibrated trim by a search of their own in steady
injection, as the sequencer's calibration does, and read the correction left at its decision
point there. Three ways of reading the flip failed on the way.

## The flip level from the map

The first search read the sense flop's flip level from the map's single injections, as the
level between the races of the nearest early and late hit readings. The map's points lie 35 ps
apart near the stable point, so at tt_1v20_25c and N = 10 the level was bounded only by -6.32
and 2.62 ps of race (`signoff sim signoff/ascilo.toml injection --corner tt_1v20_25c --at
ndiv=10` on the five-bit trim), and the trim it gave was off by many codes. The level is now
found where it acts: two neighbouring trim codes in steady injection that read on either side
of the flip bound it within one code's race, 0.3 to 0.5 ps.

## A trim ladder inside one run

The next search stepped the trim one code a cycle within one steady run. The trim moves the
ring's frequency through the replica's input on ph2, by 0.17 % over the trim's range at
tt_1v20_25c and N = 10 (free runs at codes 0, 15, 19, 32 and 63: 1.000031, 0.999805, 0.999717,
0.999361 and 0.998331 GHz), so each code left the ring drifting against the reference and the
phase moved off its stable point by a few picoseconds. The same code read a race of 0.24 ps in
one ladder and 1.11 ps in another, and neither ladder crossed the flip. Each trim code now has
its own free run, whose frequency sets the reference of its steady run, and the search steps
one code a run as the decision asks.

## The first arming of a free run

The free runs that give the trim's line read the race at their first arming at first. A code
changed from the saved state is still settling then, and at ss_1v14_125c the two first-fall
flops caught different ring falls (races of -398 and 852 ps). The line now reads the second
arming, and a free run whose arming falls between the falls of `inj` and `own` is repeated with
the reference half a ring period later.

## The pulse logic's sampled enable

The pulse logic samples `en` as `arm` falls. A run started from a state saved with injection off
or with no reference keeps whatever its flop held, so single injections could lose their window.
Every run that starts from a saved state now sets the flop's nodes to the enable that the run
needs for its first window (`enable_sampled` in `bench/lib/characterise.py`).

## What it gives

In steady injection the injected fall settles within about a cycle of the map's stable point
(207.4 ps against 210.6 ps at tt_1v20_25c and N = 10 on the five-bit trim), so four or five
injected cycles a run suffice. Calibrated at −40 °C and read at 125 °C with tt models, the
calibration leaves 7.62 ps of correction, which is why the sequencer repeats it while locked.
The figures at every corner are in the README, each with its run.

## Across the temperature range, outside the sign-off run

The calibration at −40 °C read at 125 °C is a printed figure that no row judges, and it cost
about 6 core-minutes on the longest loop run, so it runs in the injection bench, which no row
uses, through `make temperature-offset`. With the six-bit trim and the crossing it read 4.55 ps
(loop bench, sim 7eeb181, before it moved out).
