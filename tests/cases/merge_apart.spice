* devices that look alike but are not parallel
.subckt apart a b c mid vdd vss
X0 a b vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X1 a b vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u
X2 a c vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X3 a b vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u
X4 a b vss vss sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
* a series stack through mid
X5 c b mid vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X6 mid b vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
.ends apart
