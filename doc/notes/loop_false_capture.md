# False capture on the rising edge of ph0

The first closed-loop run at tt_1v20_25c (coarse 7, fine started 3 LSB fast at 89, first injection with own 281 ps early) settled with own falling at the rising edge of `edge`, 434 ps away from the intended point, and stayed there for 45 reference cycles. The sense flop read 1 (ring fast) on every cycle, and the fine code crept down at the tracking increment.

The reference branch drives ph0 towards the inverse of `edge` for the whole window. When the ring is fast and ph0 rises inside the window after `edge` rises, the branch's pull-down retards that rising edge, and the delay shrinks the later the edge comes. That is a stable point for as long as the ring's excess speed can be balanced by the delay, so it exists only while the ring is fast. The sense flop reads 1 there, so the tracker slows the ring, and once the ring is slow the point disappears. With the tracker in its tracking gear the release took far longer than the run.

Fix: the tracker's gear steps back up after 24 equal signs in a row, so a capture of this kind is released at the settle increment. The loop bench starts injection with an error of 100 to 200 ps, inside the range over which the injection map is monotonic. A start from any phase is still a case for the model's cold-start runs, which are not built yet.
