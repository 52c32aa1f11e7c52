.subckt output_buffer in out vdd vss

* first stage near minimum for a light load on ph2
xn1 a1 in vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; near minimum
xp1 a1 in vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 ; 1.5x for balanced edges

xn2 a2 a1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 ; taper about 2.9
xp2 a2 a1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2 ad=3.06e-13 as=6.12e-13 pd=2.48e-06 ps=4.96e-06

xn3 a3 a2 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=5.95e-13 as=1.19e-12 pd=4.18e-06 ps=8.36e-06 ; taper about 2.9
xp3 a3 a2 vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=4 ad=8.84e-13 as=1.326e-12 pd=6.56e-06 ps=9.84e-06

xn4 out a3 vss vss sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.7e-12 as=2.125e-12 pd=1.272e-05 ps=1.59e-05 ; drives about 103 fF
xp4 out a3 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10 ad=2.55e-12 as=3.06e-12 pd=1.84e-05 ps=2.208e-05

cw_out out vss 2f ; wire estimate
.ends
