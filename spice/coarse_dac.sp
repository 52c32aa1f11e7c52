.subckt coarse_dac c0 c1 c2 c3 c4 r0 r1 nbias vdd vss

* constant-gm reference
* Twenty-four copies in parallel hold the same voltages at 24 times the current, so the noise
* power they put on pref and nbias falls 24-fold while the dac's current stays the same.
* Their flicker reaches the output evenly from 10 kHz up to the tracking bandwidth, which a
* low-pass on pref with a start inside the 1 us budget can't reach.
xmr1 nr nr vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=24 ; reference diode, 24 copies bring the dac's share of the jitter under 5 ps
xmr2 pref nr rs vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=24 ; 4x of reference diode
xrs rs rt vss rppd w=0.5u l=15.6u m=24 ; sets gm, tracks in corners, one strip a copy, three fifths of the resistance
xrt rt vss vss rsil w=0.5u l=193u m=12 ; two fifths of the resistance, its high temperature coefficient holds the current's rise from -40 to 125 C to 1.4 times, so range 3's top at ss_1v14_125c stays off the ring's flat end
xmr3 nr pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=96 ; unit pmos, 4 a copy
xmr4 pref pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=96 ; unit pmos, 4 a copy

* start-up, released once the reference carries current
xms1 run pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; unit pmos, senses current
xms2 run vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak pull-down, well below a unit
xms3 st run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; start-up inverter
xms4 st run vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; start-up inverter
xms5 pref st nr vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; kicks the loop

* always-on units set each range's lowest band
* With 43 of them against 31 switched units a range spans 1.7 in the dac's current, so no range
* runs from a starved ring into the flat end of its tuning curve, where the ring's frequency
* hardly follows its current; the range select spreads the ranges apart to cover the corners.
xmu5 x5 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=43 ; unit pmos, 43 against 31 switched keeps a range's DNL under 0.7 LSB at the three corners
xmw5 nbias vss x5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=43 ; switch, always on

* Each unit steers its current either to the output or to a dump that copies the output's
* mirror stack, so its drain hardly moves when it switches. Units that opened their drain
* kicked pref through their gate-drain charge, and after a carry the ring took 100 ns to
* settle within 0.05 %.

* bit 0, 1 unit
xmi0p cb0 c0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local inverter
xmi0n cb0 c0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local inverter
xmj0p ct0 cb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; second inverter for the dump switch
xmj0n ct0 cb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; second inverter for the dump switch
xmu0 x0 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; unit pmos
xmw0 nbias cb0 x0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; switch to the output
xmd0 dump ct0 x0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; switch to the dump

* bit 1, 2 units
xmi1p cb1 c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local inverter
xmi1n cb1 c1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local inverter
xmj1p ct1 cb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; second inverter for the dump switch
xmj1n ct1 cb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; second inverter for the dump switch
xmu1 x1 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2 ; unit pmos
xmw1 nbias cb1 x1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2 ; switch to the output
xmd1 dump ct1 x1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2 ; switch to the dump

* bit 2, 4 units
xmi2p cb2 c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local inverter
xmi2n cb2 c2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local inverter
xmj2p ct2 cb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; second inverter for the dump switch
xmj2n ct2 cb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; second inverter for the dump switch
xmu2 x2 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4 ; unit pmos
xmw2 nbias cb2 x2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4 ; switch to the output
xmd2 dump ct2 x2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4 ; switch to the dump

* bit 3, 8 units
xmi3p cb3 c3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local inverter
xmi3n cb3 c3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local inverter
xmj3p ct3 cb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; second inverter for the dump switch
xmj3n ct3 cb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; second inverter for the dump switch
xmu3 x3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8 ; unit pmos
xmw3 nbias cb3 x3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8 ; switch to the output
xmd3 dump ct3 x3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8 ; switch to the dump

* bit 4, 16 units
xmi4p cb4 c4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local inverter
xmi4n cb4 c4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local inverter
xmj4p ct4 cb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; second inverter for the dump switch
xmj4n ct4 cb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; second inverter for the dump switch
xmu4 x4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=16 ; unit pmos
xmw4 nbias cb4 x4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16 ; switch to the output
xmd4 dump ct4 x4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16 ; switch to the dump

* mirror device on a nand pull-down stack, its other input at vdd
* The series device's drop lowers the mirror's gate-source voltage as nbias rises, so the ring's
* current grows faster than the dac's and the frequency steps stay even.
xmm nbias nbias dg vss sg13_lv_nmos w=6.44u l=0.5u ng=1 ad=2.19p as=2.19p pd=13.56u ps=13.56u ; range 3 alone, its stack scaled with the dac's 74 units at full scale
xmg dg vdd vss vss sg13_lv_nmos w=1.07u l=0.26u ng=1 ad=0.3638p as=0.3638p pd=2.82u ps=2.82u ; degeneration, linearises f against code

* range select
* Each section is a copy of the mirror's stack whose other input is a range line, so a range
* scales the ring's current as the dac's unit current would, at every code. xmm alone is
* range 3, r0 low adds xmm0 and r1 low adds xmm1, for about 0.45, 0.6, 1.0 and 1.85 of range
* 2's current in the ring at ranges 0 to 3, so that together they span about 0.55 to 1.37 GHz at
* the slow corner and wider at the others. Parallel devices carry less than one device of their
* summed width, so the sections were sized by simulation.
xmr0p rb0 r0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local inverter
xmr0n rb0 r0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local inverter
xmr1p rb1 r1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local inverter
xmr1n rb1 r1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; local inverter
xmm0 nbias nbias dg0 vss sg13_lv_nmos w=4.96u l=0.5u ng=1 ad=1.686p as=1.686p pd=10.6u ps=10.6u ; r0 section, with xmm the stack of range 2
xmg0 dg0 rb0 vss vss sg13_lv_nmos w=0.565u l=0.3u ng=1 ad=0.1921p as=0.1921p pd=1.81u ps=1.81u ; r0 section, degeneration and switch
xmm1 nbias nbias dg1 vss sg13_lv_nmos w=8.85u l=0.5u ng=1 ad=3.009p as=3.009p pd=18.38u ps=18.38u ; r1 section
xmg1 dg1 rb1 vss vss sg13_lv_nmos w=1.325u l=0.3u ng=1 ad=0.4505p as=0.4505p pd=3.33u ps=3.33u ; r1 section, degeneration and switch

* dump, a copy of the output's mirror stack
xmdm dump dump dd vss sg13_lv_nmos w=9.65u l=0.5u ng=1 ad=3.281p as=3.281p pd=19.98u ps=19.98u ; as the output stack at range 2
xmdg dd vdd vss vss sg13_lv_nmos w=1.61u l=0.26u ng=1 ad=0.5474p as=0.5474p pd=3.9u ps=3.9u ; as its degeneration

cw_nbias nbias vss 10f ; wire estimate
.ends coarse_dac
