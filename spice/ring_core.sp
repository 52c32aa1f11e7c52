.subckt ring_core win edge c0 c1 c2 c3 c4 r0 r1 f0 f1 f2 f3 f4 f5 f6 fx0 fx1 t0 t1 t2 t3 t4 t5 nbias inj own ph0 ph1 ph2 divider_clock vdd_ring vss_ring
xring win edge nbias t0 t1 t2 t3 t4 t5 inj own ph0 ph1 ph2 divider_clock vdd_ring vss_ring ring
xdac c0 c1 c2 c3 c4 r0 r1 nbias vdd_ring vss_ring coarse_dac
xfine f0 f1 f2 f3 f4 f5 f6 fx0 fx1 ph2 vdd_ring vss_ring fine_bank

* supply decoupling
* 96 pF in 40 tiles: through pins of 1 nH and 0.5 ohm the ring's own ripple read 0.7 mV peak to
* peak at 1.1 GHz (1.5 mV with 48 pF), and the rail resonates with its two pins at 360 MHz
xmim vdd_ring vss_ring cap_cmim w=40u l=40u m=40
.ends ring_core
