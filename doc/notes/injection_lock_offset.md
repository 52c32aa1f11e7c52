# Injection's stable point sits 150 ps off the sense flop's decision

## What failed

The phase-transfer map at tt_1v20_25c (coarse 6, fine 88, 0.997 GHz) has its one stable point where own rises 153 ps after edge, not together with it. The sense flop balances its signs where own and edge coincide, so the tracker would hold the ring 150 ps away from where injection leaves it alone. Each injection would then pull the phase by about β times 150 ps, which is far beyond the deterministic-jitter budget.

## Cause

The window opens about 175 ps before edge rises. Until edge rises, the reference branch pulls ph0 up, and ph0's starved fall starts well before its crossing, so the pull-up retards a fall that is centred on edge. The pull-down after edge only counts until ph0 crosses. The two balance only when ph0 crosses about half a window after edge, and own, taken from ph2, follows ph0 by less than that.

## Fix

`own` is now taken from ph1 through five inverters, one ring stage earlier, which moved the decision point onto the stable point at tt within about 20 ps (see the note on sense alignment). The loop runs of the sign-off run still show 16 to 185 ps between the two over corners, so a replica-based decision point is planned (see the note on the loop's unsettled tracker).

## Run

python3 bench/injection.py --plot doc/plots/injection_map.png at tt_1v20_25c, with the cells of the injection bench.
