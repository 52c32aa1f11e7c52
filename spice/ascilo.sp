.subckt ascilo ref_in c0 c1 c2 c3 c4 r0 r1 f0 f1 f2 f3 f4 f5 f6 fx0 fx1 t0 t1 t2 t3 t4 t5 d0 d1 d2 d3 d4 inj_en n10 rst_n
+ ref_clk early hit div js0 js1 js2 js3 js4 clk_out vdd vss vdd_ring vss_ring

* reference path
xreceiver ref_in ref_clk vdd vss reference_receiver
xdelay ref_clk d0 d1 d2 d3 d4 ref_late vdd vss delay_line
xpulse ref_late inj_en nbias win edge arm reach vdd vss injection_pulse

* oscillator
xcore win edge c0 c1 c2 c3 c4 r0 r1 f0 f1 f2 f3 f4 f5 f6 fx0 fx1 t0 t1 t2 t3 t4 t5 nbias inj own ph0 ph1 ph2 divider_clock vdd_ring vss_ring ring_core

* phase sense, count and output
xsense inj own arm reach early hit vdd vss sense_flop
xdivider divider_clock n10 rst_n div js0 js1 js2 js3 js4 vdd vss divider
xbuffer ph2 clk_out vdd_ring vss_ring output_buffer ; on the ring's supply, since the logic's draw on vdd moved its edges by up to 49 ps
.ends ascilo
