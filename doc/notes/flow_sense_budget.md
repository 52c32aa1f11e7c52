# Input budget of the sense flop's decision

The first constraints gave `early` and `hit` an input delay of 6 ns, taking the decision at the end of `arm`, half a reference period after the edge. The tracker's path from `early` through the integrator and modulator to `residue` and `fine` is about 30 cells deep, 5.6 to 5.8 ns at the kit's slow Liberty (1.08 V, 125 C), so setup failed by 1.62 ns and the flow's timing repair could not close it.

The sense flop decides on the first falls of `inj` and `own` after `arm` rises, which come within one ring period (1.6 ns at the slowest band) of the delayed reference edge. The budget is therefore 4 ns, as for the register port, and the routed design then has 0.36 ns of setup slack on this path at the slow corner. If the decision can come later than about 4.3 ns after the reference edge, the path fails at the slow corner, and `early` and `hit` have to pass through a flop before the tracker, which adds a cycle to the tracker's loop.
