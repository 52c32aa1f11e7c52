# The coarse DAC's reference sets the integrated jitter

The model bench at tt_1v20_25c (coarse 8, fine 71, 0.994 GHz) gave 12.5 ps rms of integrated jitter from 10 kHz to 40 MHz with injection on, against the 6 ps limit and the 2.7 ps that the plan budgeted. Of that, 12.3 ps came from noise on `nbias`, while the ring's own devices gave 1.9 ps (white) and 1.6 ps (flicker). The free-running ring with its DAC read −72.6 dBc/Hz at 1 MHz, some 20 dB above the plan's −95 dBc/Hz.

Cause: the constant-gm reference's devices (`xmr1` to `xmr4`) and its `rppd` resistor drive `pref`, which every unit source of the DAC copies, so their flicker and thermal noise reach the ring's current in full. At 1 MHz they give 58 of the 60 nV/√Hz on `nbias`, and the ring's frequency moves by 5.5 GHz/V of `nbias`. The 0.6 pF capacitor on `nbias` sets a pole near 100 MHz, far above the band where the noise matters, and injection at β = 0.35 high-passes it only below about 7 MHz.

Fix: the constant-gm reference is now 24 copies in parallel, which keeps its voltages and cuts the noise power it puts on nbias 24-fold; a filter on `pref` alone left 7 to 8 ps, since the reference's flicker counts evenly up to the tracking bandwidth (see the note on the reference's copies). The model bench then reads 4.8, 5.1 and 5.4 ps at tt, ss and ff.
