.subckt reference_receiver ref_in ref_clk vdd vss

* input inverter, wide for gm at the crossing
xmn1 mid ref_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; lmin for speed
xmp1 mid ref_in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 1.5x n, threshold near mid-supply

* output inverter, drives delay line and logic clock
xmn2 ref_clk mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp2 ref_clk mid vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

cw_mid mid vss 1f ; wire estimate
cw_out ref_clk vss 5f ; wire estimate

.ends reference_receiver
