# The coarse DAC's reference sets the integrated jitter

The model bench at tt_1v20_25c (coarse 8, fine 71, 0.994 GHz) gave 12.5 ps rms of integrated jitter from 10 kHz to 40 MHz with injection on, against the 6 ps limit and the 2.7 ps that the plan budgeted. Of that, 12.3 ps came from noise on `nbias`, while the ring's own devices gave 1.9 ps (white) and 1.6 ps (flicker). The free-running ring with its DAC read −72.6 dBc/Hz at 1 MHz, some 20 dB above the plan's −95 dBc/Hz.

Cause: the constant-gm reference's devices (`xmr1` to `xmr4`) and its `rppd` resistor drive `pref`, which every unit source of the DAC copies, so their flicker and thermal noise reach the ring's current in full. At 1 MHz they give 58 of the 60 nV/√Hz on `nbias`, and the ring's frequency moves by 5.5 GHz/V of `nbias`. The 0.6 pF capacitor on `nbias` sets a pole near 100 MHz, far above the band where the noise matters, and injection at β = 0.35 high-passes it only below about 7 MHz.

Fix, not yet applied: filter `pref` with a kit `rppd` and `cap_cmim` whose pole lies below about 1 MHz, or enlarge the reference's devices. The DAC's unit sources and mirror alone give about 16 nV/√Hz at 1 MHz, which would leave near 3 ps from the DAC. A filter on `pref` does not slow a code change, since the codes switch units, but its time constant adds to the reference's start-up.
