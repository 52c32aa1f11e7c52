# Largest supply step that keeps lock

At tt_1v20_25c and 1.0 GHz the IP keeps lock through a step of its supply of +5 mV or −7.5 mV
with a 1 ns edge, and loses it at +7.5 mV and −10 mV (sim ea682ed, `make supply-step`).

The step is made on the transistors started in lock, as the loop bench starts its run in lock:
one reference edge without injection, three injected cycles, then two read cycles before the
supply source of the IP (`vip`, which feeds every block of the schematic top) steps 3 ns after a
reference edge. Lock is kept when every injection in the 40 reference cycles from the step is a
hit and every reference cycle from the one that holds the step counts N ring cycles. The search
runs 2, 5, 10 and 20 mV of each sign up to the first loss, then one bisection, two runs at once.

| Step (mV) | Lock | First failure |
|---|---|---|
| +2 | kept | |
| +5 | kept | |
| +7.5 | lost | miss in cycle 24 after the step, a cycle slipped in cycle 34 |
| +10 | lost | miss in cycle 11 after the step, a cycle slipped in cycle 16 |
| −2 | kept | |
| −5 | kept | |
| −7.5 | kept | |
| −10 | lost | miss in cycle 14 after the step, a cycle slipped in cycle 27 |

The injected fall moved from 204 ps after the injection edge to about 182 ps at +2 mV, 144 ps at
+5 mV, 224 ps at −2 mV, 265 ps at −5 mV and 323 ps at −7.5 mV, and stayed there while the
tracker followed at 1/128 LSB a hit.

The limit is the hold. After the step the ring's period moves by the pushing (0.558 % per
10 mV at tt, tuning bench, sim 1e99940), 5.58 ps of drift a reference period for each
millivolt, and injection must take that out every cycle until the tracker has moved the code,
which takes longer than 40 cycles. The map holds 38.09 ps of retard and 42.28 ps of advance
at this corner, so a rise of 6.8 mV and a fall of 7.6 mV are the largest whose drift injection
can hold. At +7.5 mV (41.8 ps a period against 38.09 ps of retard) the fall walked earlier by
about 7 ps a cycle until it left the window's reach, and the tracker then held its code on the
misses. At −7.5 mV the 41.8 ps lay just inside the 42.28 ps of advance, so the fall settled.

The run took 54.7 minutes on 2 cores (99.5 core-minutes). It was made with `signoff sim` on the
tree of ea682ed, with a copy of `signoff/ascilo.toml` that adds the `supply_step` bench. Only
tt_1v20_25c and N = 10 were run. At ss_1v14_125c the pushing is 1.024 % per 10 mV, so about
half these steps would be expected to hold there. Each run's cycles are in `supply_step.csv` of
the run folder. Its `loop_held` and `dj_ps` columns are the loop bench's figures over the read
cycles, which include the step.

## On the ring core's own pin

The steps above were made on `vip` when it fed every block from an ideal source. The ring core and the output buffer now run from `vdd_ring`, each pin through its package, and the bench steps `vring`, the source behind the `vdd_ring` pin, so the step reaches the ring through 1 nH, 0.5 Ω and the core's 96 pF. The search has not been run on that circuit.
