# Closed loop at typical held in phase but not settled in 50 cycles

The sign-off run's loop bench at tt_1v20_25c (coarse 5, preset fine 117, started at 120 with the first injection 146 ps early) ended without lock. The phase error first ran out to -470 ps and slipped a cycle, was captured again at -375 ps, and only came back to within 30 ps after about 35 reference cycles. It then held at +16 ps with a spread of under 10 ps, and the count stayed at 10, but the sense flop read 0 (ring late) on every one of the last 17 cycles, so the bench's settling test, which needs both signs in every 10-cycle window, never passed. At ss_1v14_125c the same run held at +82 ps with every sign 0.

Two causes were seen. First, the stable point of injection still sits 16 ps (tt) to 82 ps (ss) from the sense flop's decision point, so the tracker pushes against injection instead of dithering about it. Own's delay from ph1 tracks the ring stage but not the inverters' share, which differs over corners. Second, the first 30 cycles show the ring about 1 % fast although the fine code was only 3 LSB above the searched preset, because pbias, with its new 0.8 pF decoupling and a mirror at one eighth of the starve current, is still settling from the operating point during the first few hundred nanoseconds.

Planned fix: derive the sense flop's timing from a replica of the reference branch, so that its decision follows injection's stable point over corners, and raise the pbias mirror's current so that the bias settles within a few reference cycles. Both need the injection and loop benches to be run again, which was not done.

Outcome: the replica sense (see `sense_replica.md`) and restarting every run from a settled state of the whole IP (see `loop_search_bias.md`) removed both causes. The loop bench then locked at tt_1v20_25c at both N in scratch runs of 55 reference cycles.
