# Delay line jitter estimate

The delay line's two loaded nodes fall slowly, so they set its jitter. At code 31 and tt_1v20_25c each node carries about 86 fF and crosses mid-supply at about 1.45 mV/ps in a scratch transient of the cell. The thermal noise of an rc node is at most kT/C, 0.22 mV rms here, which gives at most 0.15 ps a node and 0.21 ps for the line. At code 0 the nodes carry about a third of that capacitance and fall about three times faster, so the bound drops to about 0.12 ps.

This is a bound, not a `.noise` result. It matters little for the loop, because the injection passes the reference path's jitter only inside its tracking band of 5 to 10 MHz, about a fifth of the 50 MHz over which the jitter of a 100 MHz edge spreads. Halving it would need four times the capacitance at a quarter of the resistance, and four times the power.
