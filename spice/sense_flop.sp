.subckt sense_flop d clk q vdd vss

* input buffer, a small load on the ring node and both polarities for the sense amplifier
* its delay matches the sense amplifier's aperture, which centres the decision on the clk edge
xn_i1 dn d vss vss sg13_lv_nmos w=0.42u l=0.3u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; long channel delays d to centre the decision
xp_i1 dn d vdd vdd sg13_lv_pmos w=0.64u l=0.3u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xn_i2 dp dn vss vss sg13_lv_nmos w=0.42u l=0.3u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; long channel as the first
xp_i2 dp dn vdd vdd sg13_lv_pmos w=0.64u l=0.3u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06

* sense amplifier, precharged high while clk is low
xn_t tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.4e-13 as=6.8e-13 pd=2.68e-06 ps=5.36e-06 ; wide tail for an early aperture
xn_ia a dp tail vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 ; input pair
xn_ib b dn tail vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xn_sa sp sn a vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 ; cross-coupled pair
xn_sb sn sp b vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xp_sa sp sn vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_sb sn sp vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_ab a vdd b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 ; weak bridge keeps the decided side low when d moves
xp_pa sp clk vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; precharge
xp_pb sn clk vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_pc a clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 ; inner precharge against history
xp_pd b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06

* set-reset latch holds the decision through the precharge
* sp and sn gate the devices next to the rails, and both sides match, so the latch state barely loads them
xp_la q sp vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_lb q qb vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_la m1 sp vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_lb q qb m1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_lc qb sn vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp_ld qb q vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_lc m2 sn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn_ld qb q m2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
cw_qb qb vss 3f ; matches the load on q

cw_q q vss 3f ; wire estimate
.ends
