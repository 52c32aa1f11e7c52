* a netlist cut short and overwritten
.subckt cut a b vss
X0 a b vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
%%%% 0x3f 0x00 0x00
