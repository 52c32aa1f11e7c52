* four fingers of one device, the shared diffusions' areas on the first and the last
.subckt pair in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.4p pd=4u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.1p pd=1u as=0 ps=0 w=1u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0 pd=0 as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X3 vss in out vss sg13_lv_nmos ad=0.3p pd=3u as=0 ps=0 w=1u l=0.13u pre_layout=0
X4 out in vdd vdd sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=0.13u pre_layout=0 m=2
X5 out in vdd vdd sg13_lv_pmos ad=0.5p
+ pd=5u as=0.5p ps=5u w=2u l=0.13u pre_layout=0
.ends pair
