.subckt divider clk n10 rst_n div js0 js1 js2 js3 js4 vdd vss

* clock buffer, small input for a light load on ph2
xn_ca clk_b clk vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; near minimum
xp_ca clk_b clk vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xn_cb ck clk_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=2.55e-13 as=5.1e-13 pd=2.18e-06 ps=4.36e-06 ; drives five stages
xp_cb ck clk_b vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 ad=3.74e-13 as=7.48e-13 pd=2.88e-06 ps=5.76e-06
cw_ck ck vss 3f ; wire estimate

* mode and reset controls, static
xn_m n10_b n10 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_m n10_b n10 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xn_r rst rst_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_r rst rst_n vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xn_4a rst4 rst_n s4r vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; stage 4 held in reset when n10 is low
xn_4b s4r n10 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_4a rst4 rst_n vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_4b rst4 n10 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* stage 0 input selects the inverted last bit, z4 for n = 10 or z3 for n = 8
xn_0a x0 n10 m0a vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_0b m0a z4 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_0c x0 n10_b m0b vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_0d m0b z3 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_0a x0 ck u0a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 ; clock device next to x
xp_0b u0a n10 u0b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_0c u0a z4 u0b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_0d u0b n10_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_0e u0b z3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06

* stage 1 input
xn_1a x1 js0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_1a x1 ck u1 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_1b u1 js0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06

* stage 2 input, js1 and (js0 or js2), clears an isolated one
xn_2a x2 js1 m2 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_2b m2 js0 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_2c m2 js2 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_2a x2 ck u2a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_2b u2a js1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_2c u2a js0 u2b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_2d u2b js2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06

* stage 3 and 4 inputs
xn_3a x3 js2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_3a x3 ck u3 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_3b u3 js2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_4d x4 js3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_4d x4 ck u4 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_4e u4 js3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06

* stage 0 precharge and evaluate, reset pulls y0 low
xp_y0a r0 rst vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_y0b y0 ck r0 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y0a y0 x0 e0 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 ; fast discharge limits the z glitch
xn_y0b e0 ck vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y0c y0 rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* stage 0 output, z0 is the inverted bit
xp_z0 z0 y0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_z0a z0 y0 f0 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; weak, keeps the z glitch shallow
xn_z0b f0 ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_j0 js0 z0 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 ; low threshold against the z glitch
xp_j0 js0 z0 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
cw_js0 js0 vss 4f ; wire estimate

* stage 1 precharge and evaluate, reset pulls y1 low
xp_y1a r1 rst vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_y1b y1 ck r1 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y1a y1 x1 e1 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 ; fast discharge limits the z glitch
xn_y1b e1 ck vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y1c y1 rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* stage 1 output, z1 is the inverted bit
xp_z1 z1 y1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_z1a z1 y1 f1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; weak, keeps the z glitch shallow
xn_z1b f1 ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_j1 js1 z1 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 ; low threshold against the z glitch
xp_j1 js1 z1 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
cw_js1 js1 vss 4f ; wire estimate

* stage 2 precharge and evaluate, reset pulls y2 low
xp_y2a r2 rst vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_y2b y2 ck r2 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y2a y2 x2 e2 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 ; fast discharge limits the z glitch
xn_y2b e2 ck vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y2c y2 rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* stage 2 output, z2 is the inverted bit
xp_z2 z2 y2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_z2a z2 y2 f2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; weak, keeps the z glitch shallow
xn_z2b f2 ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_j2 js2 z2 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 ; low threshold against the z glitch
xp_j2 js2 z2 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
cw_js2 js2 vss 4f ; wire estimate

* stage 3 precharge and evaluate, reset pulls y3 low
xp_y3a r3 rst vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_y3b y3 ck r3 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y3a y3 x3 e3 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 ; fast discharge limits the z glitch
xn_y3b e3 ck vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y3c y3 rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* stage 3 output, z3 is the inverted bit
xp_z3 z3 y3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_z3a z3 y3 f3 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; weak, keeps the z glitch shallow
xn_z3b f3 ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_j3 js3 z3 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 ; low threshold against the z glitch
xp_j3 js3 z3 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
cw_js3 js3 vss 4f ; wire estimate

* stage 4 precharge and evaluate, reset pulls y4 low
xp_y4a r4 rst4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xp_y4b y4 ck r4 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y4a y4 x4 e4 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 ; fast discharge limits the z glitch
xn_y4b e4 ck vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_y4c y4 rst4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* stage 4 output, z4 is the inverted bit
xp_z4 z4 y4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xn_z4a z4 y4 f4 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; weak, keeps the z glitch shallow
xn_z4b f4 ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_j4 js4 z4 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 ; low threshold against the z glitch
xp_j4 js4 z4 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
cw_js4 js4 vss 4f ; wire estimate

* divided clock from stage 0
xn_d div z0 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xp_d div z0 vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 ad=3.264e-13 as=3.264e-13 pd=2.6e-06 ps=2.6e-06
cw_div div vss 4f ; wire estimate
.ends
