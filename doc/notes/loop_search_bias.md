# Preset search read the ring before its biases had settled

The loop bench's search runs started from the operating point, measured the frequency from 6 ns of a 14 ns run and picked the codes from those readings. At tt_1v20_25c the ring's period then rose from 986 ps to 1004 ps over the first 18 ns of a run at fixed codes, as nbias fell by 4 mV and pbias rose by 4 mV from their operating-point values, so the readings were about 1 % fast and the preset missed by up to 0.4 % (an 800 MHz run missed by 8.7 %, see below).

Two more faults showed in the same runs. Without an initial condition on the ring's nodes the operating point left the ring at its metastable point, and it only began to oscillate after about 7 ns, which made the 800 MHz search read a frequency from two or three periods. At coarse 10 the operating point failed altogether (gmin and source stepping both failed) and the transient operating point did not finish in 11 minutes.

Fix: every run now sets ph0, ph1 and ph2 to a definite state with `.ic`, and the constant-gm reference's nodes with `.nodeset` from a short run at mid codes. Short runs only pick the band. A 30 ns run at the first fine code gives the settled biases and frequency (measured from 20 ns), and 10 ns runs started from those biases refine the fine code. The trim search, the start run and the closed loop start from the same settled biases.
