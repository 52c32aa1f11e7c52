# Ring bias lines without decoupling

With injection enabled and the fine code held one step from the locking code, an open-loop run of the whole IP at tt_1v20_25c (coarse 5, fine 118, delay code 15, injection on at 40 ns, 200 ns) never settled: the period averaged over 10 ns wandered between 1000.8 and 1006.4 ps. The mean bias voltages did not move, so the cause was the ripple that the reference branch's current pulses put on pbias and nbias once per window, which the ring turned into phase disturbances every cycle. The closed-loop run at the same corner showed the same thing as a phase error that took over 40 reference cycles to settle.

Fix: a PMOS capacitor of about 0.8 pF from pbias to vdd and a 0.6 pF MIM capacitor from nbias to ground, inside the ring. The same run then held the period at 999.9 to 1000.0 ps from 100 ns on.
