# Restarts on the package network

With each supply pin fed through 1 nH and 0.5 Ω, the loop bench failed at tt_1v20_25c in its trim search at both N (sim c4c4e9a). At N = 10 a steady-injection run counted five injection edges in four cycles, and at N = 8 the race read −13.5 ps at trim 32, against 1.4 ps at trim 0 and 20.7 ps at trim 63.

Every run of the bench restarts from the node voltages that an earlier run left. The die's supply nodes were not among them, so the operating point recomputed the rails and the inductors' currents at their DC values while the IP's nodes were held where a ringing rail had left them. On release the domains, which the pins alone tie to the board, jumped: in the N = 10 steady run `vdd_ip` rose to 1.59 V and `vss_ip` to 0.39 V within 10 ps, and `edge` crossed mid-supply twice. With 2 pF from each die ground to the board the jump fell to ±20 mV, but the ring rail, whose MIM node the state did hold, still started 2.4 mV high, rang down through its pins over 10 ns, and moved nbias by 2.4 mV for 20 ns (the tree of 743f670 with the logic's draw set to zero). The ring's frequency moved with it, the steady run's injected fall walked from 254 to 107 ps after `edge`, and no trim code reached the flip.

Fix: each pin's inductance is drawn as a capacitor on a node whose voltage is the inductor's current, and a saved state carries that node, the bond node and the die's supply nodes. Each die ground sees the board through 2 pF and 20 Ω, which stand for its pads and the substrate and damp the ground's resonance with its pins. An open-loop run of the IP at tt_1v20_25c, restarted from its own state at 24 ns, then continued with the ring rail, nbias and `vss_ring` inside the ranges of the 3 ns before the restart (ring rail 1.19846 to 1.19917 V, nbias 489.3 to 494.1 mV; sim a12bfbb, by hand). The bench cells that stand for the logic on the die now sit on the die's ground, so the clock spine's load no longer returns through the board. The loop bench then passed its trim search at both N (sim a12bfbb).
