# The flow's netlist left out an antenna diode that its parasitics kept

## What failed

A flow run of the logic with the crossing gave no figures: the flow bench refused the slow corner's OpenSTA session, which warned `net ANTENNA_1 not found` and `instance ANTENNA_1:A not found` while reading `6_final.spef`.

## Cause

After detailed routing the router found one antenna violation and repaired it with a diode (`sg13g2_antennanp`). The stock flow writes `6_final.v` without every physical-only master, the diodes among them, but its extraction keeps the diode's pin on the net, so the parasitics name an instance that the netlist lacks. No earlier run of the logic had needed a diode.

## Fix

The flow bench writes the timed netlist again from `6_final.odb` with OpenROAD, leaving out only the masters that have no signal pin (fill, decap and tap cells), and times that netlist. The diode has a Liberty cell, so its pin's capacitance enters the timing. The routed netlist of the run that failed, timed this way, gave 0.1220 ns of setup slack at the slow Liberty and 0.1033 ns of hold slack at the fast one, with no warning.

## Runs

`signoff sim signoff/ascilo.toml flow --corner tt_1v20_25c` from this worktree, then OpenROAD and OpenSTA by hand on its results, then the bench with the change (sim 741b323).
