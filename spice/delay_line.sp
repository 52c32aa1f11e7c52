.subckt delay_line in d0 d1 d2 d3 d4 out vdd vss

* first stage, falls on the reference's rising edge
xmn1 n1d in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; on-resistance well below the rppd
xmp1 n1d in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xr1 n1d n1 vss rppd w=0.5u l=8.5u ; about 4.5k, holds the step over corners
xac0 n1 a0 cap_cmim w=1.3u l=1.3u ; unit, about 2.5f
xmas0 a0 d0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; bottom-plate switch, unit
xac1 n1 a1 cap_cmim w=2.6u l=1.3u ; 2 units
xmas1 a1 d1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.204p as=0.408p pd=1.88u ps=3.76u ; 2 unit fingers
xac2 n1 a2 cap_cmim w=2.6u l=2.6u ; 4 units
xmas2 a2 d2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 ad=0.408p as=0.612p pd=3.76u ps=5.64u ; 4 unit fingers
xac3 n1 a3 cap_cmim w=5.2u l=2.6u ; 8 units
xmas3 a3 d3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 ad=0.816p as=1.02p pd=7.52u ps=9.4u ; 8 unit fingers
xac4 n1 a4 cap_cmim w=5.2u l=5.2u ; 16 units
xmas4 a4 d4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=16 ad=1.632p as=1.836p pd=15.04u ps=16.92u ; 16 unit fingers

* restore
xmn2 n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp2 n2 n1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* second stage, same as the first
xmn3 n3d n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp3 n3d n2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xr2 n3d n3 vss rppd w=0.5u l=8.5u
xbc0 n3 b0 cap_cmim w=1.3u l=1.3u ; unit, about 2.5f
xmbs0 b0 d0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; bottom-plate switch, unit
xbc1 n3 b1 cap_cmim w=2.6u l=1.3u ; 2 units
xmbs1 b1 d1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.204p as=0.408p pd=1.88u ps=3.76u ; 2 unit fingers
xbc2 n3 b2 cap_cmim w=2.6u l=2.6u ; 4 units
xmbs2 b2 d2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 ad=0.408p as=0.612p pd=3.76u ps=5.64u ; 4 unit fingers
xbc3 n3 b3 cap_cmim w=5.2u l=2.6u ; 8 units
xmbs3 b3 d3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 ad=0.816p as=1.02p pd=7.52u ps=9.4u ; 8 unit fingers
xbc4 n3 b4 cap_cmim w=5.2u l=5.2u ; 16 units
xmbs4 b4 d4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=16 ad=1.632p as=1.836p pd=15.04u ps=16.92u ; 16 unit fingers

* output
xmn4 out n3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp4 out n3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

cw_out out vss 3f ; wire estimate

.ends delay_line
