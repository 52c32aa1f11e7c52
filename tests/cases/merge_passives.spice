* ring_core, extracted by Magic
.subckt passives a b vdd vss
X0 a b vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 a b vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X2 a b vss rsil l=24.125u w=0.5u
X3 a b vss rsil l=24.125u w=0.5u
X4 b vdd vss rppd l=20.8u w=0.5u b=0
X5 a vss cap_cmim w=10u l=10u
Cw0 a b 2.61899e-15
Cw1 a b 2.61899e-15
C2 a vss 1.5f
Rfloat0 net_0 0 1e15
Rfloat1 net_1
+ 0 1e15
.ends passives
