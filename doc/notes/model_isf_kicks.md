# Kicked runs read the ISF wrongly until they started settled

The first ISF runs put the mean of ph1's ISF at 0.6 to 0.8 ps/fC, while a DC current of ±1 µA into ph1 lengthened the period as for 1.05 ps/fC, and a 1 fC charge spread over one period gave 1.1 ps.

Two causes were found. The runs started from an operating point with only the bias nodes set, so the ring's period still moved by 1.2 % over the first 15 ns while `pbias` and `nbias` settled, and kick phases computed from a mean period drifted by up to 0.04 of a cycle. The crossings were also sorted into before and after a kick by their times in the free run, which lie earlier than the kicked run's by the delay already built up, up to 40 ps.

Fix: every run starts from the full state of a 30 ns settled run, each kick's phase is read from the kicked run's own ph0 rises, and crossings are sorted by their kicked times. The three nodes' ISF means then agree with the DC-current runs within 4 %.

Free runs at 50 steps a ring cycle also read the period about 0.08 % long against 100 steps, which once made a 2 LSB step look a quarter of its size, so every run whose period enters a phase is taken at the closed run's 100 steps.
