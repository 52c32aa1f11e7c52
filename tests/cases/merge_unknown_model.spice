.subckt bad a b vss
X0 a b vss dantenna w=1u l=1u
.ends bad
