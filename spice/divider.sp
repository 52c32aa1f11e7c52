.subckt divider clk n10 rst_n div js0 js1 js2 js3 js4 vdd vss

* clock buffer, small input for a light load on ph0
* reset holds ck low, so every z node floats and one device sets it
xn_ca clk_b clk c0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 ; near minimum for the ring's load
xn_cr c0 rst_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 ; wide, leaves the clock device in charge
xp_ca clk_b clk vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xp_cr clk_b rst_n vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_cb ck clk_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=2.55e-13 as=5.1e-13 pd=2.18e-06 ps=4.36e-06 ; drives five stages
xp_cb ck clk_b vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 ad=3.74e-13 as=7.48e-13 pd=2.88e-06 ps=5.76e-06
cw_ck ck vss 3f ; wire estimate

* active-high reset for the stages that store the true bit
xn_r rst rst_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_r rst rst_n vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06

* evaluate foot shared by all stages
xn_e e ck vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=4.08e-13 as=8.16e-13 pd=3.08e-06 ps=6.16e-06 ; narrower than five feet, lighter clock load

* stage 0 input, z4 for n = 10, x4 = not js3 for n = 8 while z4 is held high
xn_0a x0 z4 m0 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_0b m0 n10 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_0c m0 x4 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_0a x0 ck u0a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 ; clock device next to x
xp_0b u0a z4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_0c u0a n10 u0b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_0d u0b x4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06

* stage 0 precharge, evaluate and output, z0 is the inverted bit
xp_y0 y0 ck vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y0 y0 x0 e vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 ; fast discharge limits the z glitch
xp_z0 z0 y0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_z0a z0 y0 f0 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; weak, keeps the z glitch shallow
xn_z0b f0 ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_z0r z0 rst_n vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; reset while ck is held low

* stage 1 input is z0, its first node x1 is the true bit of stage 0
xn_1 x1 z0 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xp_1a x1 ck u1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_1b u1 z0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06

* stage 1 precharge, evaluate and output, z1 is the true bit
xp_y1 y1 ck vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y1 y1 x1 e vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 ; fast discharge limits the z glitch
xp_z1 z1 y1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_z1a z1 y1 f1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; weak, keeps the z glitch shallow
xn_z1b f1 ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_z1r z1 rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; reset while ck is held low

* stage 2 input, z1 and (x1 or x3), clears an isolated one
xn_2a x2 z1 m2 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_2b m2 x1 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_2c m2 x3 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_2a x2 ck u2a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_2b u2a z1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_2c u2a x1 u2b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_2d u2b x3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06

* stage 2 precharge, evaluate and output, z2 is the inverted bit
xp_y2 y2 ck vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y2 y2 x2 e vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 ; fast discharge limits the z glitch
xp_z2 z2 y2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_z2a z2 y2 f2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; weak, keeps the z glitch shallow
xn_z2b f2 ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_z2r z2 rst_n vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; reset while ck is held low

* stage 3 input is z2, its first node x3 is the true bit of stage 2
xn_3 x3 z2 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xp_3a x3 ck u3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_3b u3 z2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06

* stage 3 precharge, evaluate and output, z3 is the true bit
xp_y3 y3 ck vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y3 y3 x3 e vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 ; fast discharge limits the z glitch
xp_z3 z3 y3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_z3a z3 y3 f3 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; weak, keeps the z glitch shallow
xn_z3b f3 ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_z3r z3 rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; reset while ck is held low

* stage 4 input is z3
xn_4 x4 z3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_4a x4 ck u4 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_4b u4 z3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06

* stage 4 precharge, evaluate and output, n10 low holds z4 high
xp_y4 y4 ck vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y4 y4 x4 e vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 ; fast discharge limits the z glitch
xp_z4 z4 y4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_z4a z4 y4 f4 vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 ; three high, as weak as the two-high stacks
xn_z4b f4 n10 g4 vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xn_z4c g4 ck vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xp_z4r z4 rst_n vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; reset while ck is held low
xp_z4m z4 n10 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* Johnson outputs
* Every js edge follows the clock's rise by about the same delay, so that the fraction's
* windows, which start on js2 and end on another bit, last whole ring cycles. A first node
* such as x1 rises only once the clock falls, half a ring cycle late, so it drives no output;
* js0 and js2 take one inverter from z0 and z2, and js1 and js3 two from z1 and z3, sized to
* match within about 30 ps at every corner.
xn_j0 js0 z0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_j0 js0 z0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
cw_js0 js0 vss 4f ; wire estimate
xn_b1 zb1 z1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_b1 zb1 z1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xn_j1 js1 zb1 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_j1 js1 zb1 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
cw_js1 js1 vss 4f ; wire estimate
xn_j2 js2 z2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 ; high threshold, z2 dips by 0.25 V at most
xp_j2 js2 z2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
cw_js2 js2 vss 4f ; wire estimate
xn_b3 zb3 z3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_b3 zb3 z3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_j3 js3 zb3 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xp_j3 js3 zb3 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
cw_js3 js3 vss 4f ; wire estimate

* js4 and div from the inverted bits
xn_j4 js4 z4 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 ; low threshold against the z glitch
xp_j4 js4 z4 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
cw_js4 js4 vss 4f ; wire estimate
xn_d div z0 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 ; low threshold against the z glitch
xp_d div z0 vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 ad=3.264e-13 as=3.264e-13 pd=2.6e-06 ps=2.6e-06
cw_div div vss 4f ; wire estimate
.ends
