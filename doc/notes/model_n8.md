# Model bench at N = 8

## What failed

The model bench now takes N from the run's `ndiv` setting, with 10 when none is given. Its first run at ff_1v26_m40c with N = 8 stopped in the impulse sensitivity runs with "v(ph0): 34 rise crossings free, 35 kicked".

## Cause

At coarse 3 and fine 76 the ring runs at 0.79 GHz on a low starve current, and its nodes pass vdd/2 at under 2 V/ns. One 1 fC kick into ph0 landed while ph0 was falling through the level and pushed it back above for about 4 ps. The kicked run then held an extra rise and an extra fall, and the free and kicked crossings could no longer be paired by their order.

## Fix

Two crossings of a node that lie closer than 5 % of a period are both dropped, which keeps the last crossing of each bounce. The bounce lies at the kick itself, outside the half period before each kick from which the shifts are read. At N = 10 no run has such a pair, and the bench at tt_1v20_25c printed the same figures as before to the last digit.

## Still open

With the crossings fixed, the same corner's injection map has two falling zero crossings over one period, as the injection bench once had at this corner. The first one in offset order is a weak one at 348 ps with a slope near 0.08, where the sense flop misses. The strong one near 846 ps lies inside the hit window. The map's parameters come from the first, so the bench reads β = 0.083, no hit window and no lock time, and an integrated jitter of 27.5 ps.

A scratch copy that took the steepest falling crossing, both for the dense points and for the map's parameters, put the dense points 10 ps off the true crossing because the map bends there, so only two points fell within the 60 ps fit span. Read again from that run's files with a 65 ps span, the corner gave β = 0.326, a hit window from -226 to 404 ps, a lock time of 9.64 µs and an integrated jitter of 8.18 ps, of which 7.51 ps came from the DAC at a gain of 7.67 GHz/V. The integrated jitter stays over its limit at this corner even on the right crossing.

## Runs

`signoff sim signoff/ascilo.toml model --corner NAME --at ndiv=8` at the three corners, and the same without `--at` at tt_1v20_25c.

| Corner | Integrated jitter (ps) | Period jitter in fallback (ps) | Tracking bandwidth (MHz) | Lock time (µs) |
|---|---|---|---|---|
| tt_1v20_25c | 5.661 | 1.443 | 8.777 | 9.64 |
| ss_1v14_125c | 5.396 | 1.174 | 7.305 | 9.64 |
| ff_1v26_m40c | 27.506 | 1.607 | 1.376 | not given |

With the six-bit trim and the divider's clock buffer the weak crossing at ff_1v26_m40c N = 8 moved
about 25 ps from where the coarse map placed it, so only two of the three dense points lay within
the fit's 60 ps of it, and the fit took the first falling crossing of the whole map, the strong
one, which has fewer still. The model bench now places five dense points over the same ±50 ps and
fits the crossing they were placed at (sim 96db576 with five dense map points: beta 0.062, 34.93 ps
of integrated jitter, on the weak crossing as before).
