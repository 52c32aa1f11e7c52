.subckt bad a b vss
X0 a b vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=wide l=0.13u
.ends bad
