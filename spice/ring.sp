.subckt ring win edge nbias own ph0 ph1 ph2 vdd vss

* pbias from nbias
xmbn pbias nbias vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; 1/8 of starve nmos
xmbp pbias pbias vdd vdd sg13_lv_pmos w=1.25u l=0.5u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; pull-up 2x, full swing at low bias

* separate bias for the reference branch, so its kicks stay off the ring's bias
xmbn2 pbias_ref nbias vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; as the pbias mirror
xmbp2 pbias_ref pbias_ref vdd vdd sg13_lv_pmos w=1.25u l=0.5u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; as the pbias diode
xmbp3 nbias_ref pbias vdd vdd sg13_lv_pmos w=1.25u l=0.5u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; as the pbias diode
xmbn3 nbias_ref nbias_ref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; as the pbias mirror

* bias decoupling
xmcn vss nbias vss vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; mos capacitor
xmcp vdd pbias vdd vdd sg13_lv_pmos w=5u l=5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; mos capacitor

* injection stage, ring branch
xmp0s sp0 pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; starve pmos, long for full swing and flicker
xmp0 ph0 ph2 sp0 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; lmin for speed
xmn0 ph0 ph2 sn0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; lmin for speed
xmn0s sn0 nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; starve nmos, long for full swing and flicker

* injection stage, reference branch, window gates next to ph0 so edge does not couple into it
xmpis ip0 pbias_ref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; starved like the ring, ratio sets beta
xmpie ip1 edge ip0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; edge input
xmpiw ph0 winb ip1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; window gate
xmniw ph0 win in1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; window gate
xmnie in1 edge in0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; edge input
xmnis in0 nbias_ref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; starved like the ring, ratio sets beta
xmwp winb win vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; window inverter
xmwn winb win vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; window inverter

* stage 1
xmp1s sp1 pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; starve pmos, long for full swing and flicker
xmp1 ph1 ph0 sp1 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; lmin for speed
xmn1 ph1 ph0 sn1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; lmin for speed
xmn1s sn1 nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; starve nmos, long for full swing and flicker

* stage 2
xmp2s sp2 pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; starve pmos, long for full swing and flicker
xmp2 ph2 ph1 sp2 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; lmin for speed
xmn2 ph2 ph1 sn2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; lmin for speed
xmn2s sn2 nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; starve nmos, long for full swing and flicker

* own buffer, inverted ph1
* own comes one stage ahead of the ring branch's input. At injection's stable point
* ph2 rises about 150 ps after edge, and ph1 falls one stage delay before ph2 rises.
* That stage is about 50 ps longer than the offset, so five inverters rather than
* three bring own's rise onto edge's, where the sense flop decides.
xmo1p ownb1 ph1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; small, light ring load
xmo1n ownb1 ph1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; small, light ring load
xmo2p ownb2 ownb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; delay stage
xmo2n ownb2 ownb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; delay stage
xmo3p ownb3 ownb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; delay stage
xmo3n ownb3 ownb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; delay stage
xmo4p ownb4 ownb3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; taper
xmo4n ownb4 ownb3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; taper
xmo5p own ownb4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; drives sense flop
xmo5n own ownb4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; drives sense flop

* dummies on ph0 and ph2 match the own buffer's load on ph1
xmd0p dum0 ph0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as own buffer input
xmd0n dum0 ph0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as own buffer input
xmd2p dum2 ph2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as own buffer input
xmd2n dum2 ph2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as own buffer input

* bias decoupling
* Without it, the reference branch's current pulses each window ride on pbias and
* nbias, and an injection-locked ring at the right code wandered 0.6 % in period.
xmcap_p vdd pbias vdd vdd sg13_lv_pmos w=20u l=5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; about 0.8 pf, strongly inverted at pbias
xccap_n nbias vss cap_cmim w=20u l=20u ; about 0.6 pf, nbias sits near threshold so a mos cap would be weak

cw_own own vss 3f ; wire estimate
cw_ph0 ph0 vss 4f ; wire estimate
cw_ph1 ph1 vss 4f ; wire estimate
cw_ph2 ph2 vss 4f ; wire estimate
cw_nbias nbias vss 5f ; wire estimate
cw_win win vss 2f ; wire estimate
cw_edge edge vss 2f ; wire estimate
.ends ring
