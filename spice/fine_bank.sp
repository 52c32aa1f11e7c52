.subckt fine_bank f0 f1 f2 f3 f4 f5 f6 fx0 fx1 ph2 vdd vss

* Every bit is a whole number of identical nmos varactors, so the steps are monotonic by
* construction. A unit's gate stays on ph2 and only its source-drain level moves, so the overlap
* and junction parts of its load never switch and the step is the channel part alone. A high code
* lifts the source-drain line to vdd, which keeps the channel off and raises the frequency.
* The bank sits on ph2 alone. A unit on ph1 was worth 1.35 to 1.7 units on ph2 over the corners,
* and a bank split over both nodes stepped unevenly. ph0, the injected node, carries none, so it
* keeps the replica's load at every code. The two fraction units repeat bit 0, each with its own
* driver, and the logic holds them on for whole ring cycles of each reference period.

* bit 0, 1 unit
xmi0p fb0 f0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local buffer
xmi0n fb0 f0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local buffer
xmo0p s0 fb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; one driver a unit
xmo0n s0 fb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; one driver a unit
xmu02 s0 ph2 s0 vss sg13_lv_nmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; unit varactor, 0.15 um long for 0.055 to 0.08 % a step

* bit 1, 2 units
xmi1p fb1 f1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local buffer
xmi1n fb1 f1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local buffer
xmo1p s1 fb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2 ; one driver a unit
xmo1n s1 fb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2 ; one driver a unit
xmu12 s1 ph2 s1 vss sg13_lv_nmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2 ; unit varactor

* bit 2, 4 units
xmi2p fb2 f2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local buffer
xmi2n fb2 f2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local buffer
xmo2p s2 fb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4 ; one driver a unit
xmo2n s2 fb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4 ; one driver a unit
xmu22 s2 ph2 s2 vss sg13_lv_nmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4 ; unit varactor

* bit 3, 8 units
xmi3p fb3 f3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local buffer
xmi3n fb3 f3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local buffer
xmo3p s3 fb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8 ; one driver a unit
xmo3n s3 fb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8 ; one driver a unit
xmu32 s3 ph2 s3 vss sg13_lv_nmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8 ; unit varactor

* bit 4, 16 units
xmi4p fb4 f4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local buffer
xmi4n fb4 f4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local buffer
xmo4p s4 fb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16 ; one driver a unit
xmo4n s4 fb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16 ; one driver a unit
xmu42 s4 ph2 s4 vss sg13_lv_nmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16 ; unit varactor

* bit 5, 32 units
xmi5p fb5 f5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local buffer
xmi5n fb5 f5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local buffer
xmo5p s5 fb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32 ; one driver a unit
xmo5n s5 fb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32 ; one driver a unit
xmu52 s5 ph2 s5 vss sg13_lv_nmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32 ; unit varactor

* bit 6, 64 units
xmi6p fb6 f6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local buffer
xmi6n fb6 f6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local buffer
xmo6p s6 fb6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=64 ; one driver a unit
xmo6n s6 fb6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=64 ; one driver a unit
xmu62 s6 ph2 s6 vss sg13_lv_nmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=64 ; unit varactor

* fraction units, 1 unit each
xmix0p fbx0 fx0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as bit 0
xmix0n fbx0 fx0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmox0p sx0 fbx0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xmox0n sx0 fbx0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
xmux02 sx0 ph2 sx0 vss sg13_lv_nmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; equal to bit 0's unit
xmix1p fbx1 fx1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmix1n fbx1 fx1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmox1p sx1 fbx1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xmox1n sx1 fbx1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
xmux12 sx1 ph2 sx1 vss sg13_lv_nmos w=0.15u l=0.15u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1

cw_f f0 vss 1f ; wire estimate
cw_fx0 fx0 vss 1f ; wire estimate
cw_fx1 fx1 vss 1f ; wire estimate
.ends fine_bank
