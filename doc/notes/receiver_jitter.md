# Reference receiver jitter estimate

The receiver's added jitter is estimated from `.noise` with the first inverter biased at its switching point (0.597 V at tt_1v20_25c) and the 50 Ω source in place. The input-referred noise is white at about 5 nV/√Hz above 30 MHz and rises as flicker below, to 24 nV/√Hz at 1 MHz. The white part over the 5 GHz that a 100 ps edge passes gives 0.35 mV rms at the input, and the flicker part from 10 kHz to 40 MHz gives 0.07 mV. Divided by the input's slope of 12 mV/ps this is about 0.03 ps rms, a tenth of the 0.3 ps that the noise budget allows.

The two inverters use 2 µm NMOS and 3 µm PMOS at minimum length, so the edge at ref_clk stays near 50 ps (10 to 90 %) with a delay line input and a logic clock buffer as load, and the gain at the crossing stays high at the slow corner.

| Corner | Delay (ps) | Slew 10 to 90 % (ps) | Power (µW) |
|---|---|---|---|
| tt_1v20_25c | 68.6 | 49.3 | 5.4 |
| ss_1v14_125c | 87.4 | 67.5 | 4.8 |
| ff_1v26_m40c | 55.0 | 36.1 | 6.2 |

Figures come from the receiver bench, `signoff sim signoff/ascilo.toml receiver` at each corner.
