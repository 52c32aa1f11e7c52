.subckt bad a b vss
X0 a b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
.ends bad
