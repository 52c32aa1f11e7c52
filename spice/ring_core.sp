.subckt ring_core win edge c0 c1 c2 c3 c4 r0 r1 f0 f1 f2 f3 f4 f5 f6 fx0 fx1 t0 t1 t2 t3 t4 t5 nbias inj own ph0 ph1 ph2 divider_clock vdd vss
xring win edge nbias t0 t1 t2 t3 t4 t5 inj own ph0 ph1 ph2 divider_clock vdd vss ring
xdac c0 c1 c2 c3 c4 r0 r1 nbias vdd vss coarse_dac
xfine f0 f1 f2 f3 f4 f5 f6 fx0 fx1 ph2 vdd vss fine_bank
.ends ring_core
