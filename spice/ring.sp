.subckt ring win edge nbias t0 t1 t2 t3 t4 t5 inj own ph0 ph1 ph2 divider_clock vdd vss

* pbias from nbias
xmbn pbias nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; as a starve nmos, settles pbias in a few ns
xmbp pbias pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; half a starve pmos, pull-up 2x for full swing at low bias

* separate bias for the reference branch, so its kicks stay off the ring's bias
xmbn2 pbias_ref nbias vss vss sg13_lv_nmos w=1.15u l=0.5u ng=1 ad=0.391p as=0.391p pd=2.98u ps=2.98u ; 0.92 of the pbias mirror, keeps beta under 0.45 in the upper bands at tt
xmbp2 pbias_ref pbias_ref vdd vdd sg13_lv_pmos w=1.25u l=0.5u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; as the pbias diode
xmbp3 nbias_ref pbias vdd vdd sg13_lv_pmos w=1.15u l=0.5u ng=1 ad=0.391p as=0.391p pd=2.98u ps=2.98u ; 0.92 of the pbias diode, as xmbn2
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

* replica of the injection stage, fed by ph2 and never injected
xmr0s sr0 pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; as xmp0s
xmr0 rep ph2 sr0 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; as xmp0
xmrn0 rep ph2 srn0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as xmn0
xmrn0s srn0 nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; as xmn0s

* replica's reference branch, window gates held off, same drain load on rep
xmris rip0 pbias_ref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xmpis
xmrie rip1 edge rip0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as xmpie, same load on edge
xmriw rep vdd rip1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as xmpiw, off
xmrnw rep vss rin1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as xmniw, off
xmrne rin1 edge rin0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as xmnie, same load on edge
xmrns rin0 nbias_ref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xmnis

* replica's load, a copy of stage 1
xmr1s sr1 pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; as xmp1s
xmr1 repn rep sr1 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; as xmp1
xmrn1 repn rep srn1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as xmn1
xmrn1s srn1 nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; as xmn1s
xmrl2p repl repn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; stage 2's input on repn
xmrl2n repl repn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; stage 2's input on repn
cw_repn repn vss 4f ; wire estimate, as ph1

* divider clock buffer on ph0 and its dummy on the replica
xbclk1p clockb ph0 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u ; 3x minimum, swings clockb's drawn 19 fF, larger slows the ring
xbclk1n clockb ph0 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 3x minimum, swings clockb's drawn 19 fF, larger slows the ring
xbclk2p divider_clock clockb vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.4352p as=0.4352p pd=2.96u ps=2.96u ; drives the wire to the divider
xbclk2n divider_clock clockb vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; drives the wire to the divider
xbdum1p dummyb rep vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u ; as xbclk1p
xbdum1n dummyb rep vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; as xbclk1n
xbdum2p dummy dummyb vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.4352p as=0.4352p pd=2.96u ps=2.96u ; as xbclk2p
xbdum2n dummy dummyb vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; as xbclk2n

* replica trim, binary switched mos loads on rep, a high bit lightens rep
* Each unit has its own driver, as in the fine bank. With one small driver a bit, the
* channel charge of the wide bits came through its resistance and the steps were far
* from binary. Bits 2 to 5 are drawn as 0.6 and 1.2 um fingers: as 63 fingers of 0.15 um,
* the trim and its copy drew 13 fF more wiring each on rep and ph0, and the drawn core fell
* short of its top frequency.
xmt0p tb0 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; local buffer
xmt0n tb0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms0p ts0 tb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; one driver a unit
xms0n ts0 tb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
xmtu0 ts0 rep ts0 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; the largest step, 0.72 ps or less at every corner and both N
xmt1p tb1 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmt1n tb1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms1p ts1 tb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xms1n ts1 tb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
xmtu1 ts1 rep ts1 vss sg13_lv_nmos w=0.3u l=0.18u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xmt2p tb2 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmt2n tb2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms2p ts2 tb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
xms2n ts2 tb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
xmtu2 ts2 rep ts2 vss sg13_lv_nmos w=0.6u l=0.18u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
xmt3p tb3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmt3n tb3 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms3p ts3 tb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
xms3n ts3 tb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
xmtu3 ts3 rep ts3 vss sg13_lv_nmos w=1.2u l=0.18u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
xmt4p tb4 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmt4n tb4 t4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms4p ts4 tb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
xms4n ts4 tb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
xmtu4 ts4 rep ts4 vss sg13_lv_nmos w=1.2u l=0.18u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=2
xmt5p tb5 t5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmt5n tb5 t5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms5p ts5 tb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
xms5n ts5 tb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
xmtu5 ts5 rep ts5 vss sg13_lv_nmos w=1.2u l=0.18u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=4

* copy of the trim on ph0, held at code 28 (bits 2 to 4 light)
* The trim's units load rep heavily even when off, so ph0 carries the same units. Held at 28
* rather than 32, they put code 32 where injection leaves no correction, on average over the
* corners and both N.
xmchp mheavy vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=35 ; as the drivers of bits 0, 1 and 5, held low
xmchn mheavy vdd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=35
xmclp mlight vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=28 ; as the drivers of bits 2 to 4, held high
xmcln mlight vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=28
xmcu0 mheavy ph0 mheavy vss sg13_lv_nmos w=0.15u l=0.18u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; as xmtu0 to xmtu5, drawn alike
xmcu1 mheavy ph0 mheavy vss sg13_lv_nmos w=0.3u l=0.18u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xmcu2 mlight ph0 mlight vss sg13_lv_nmos w=0.6u l=0.18u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
xmcu3 mlight ph0 mlight vss sg13_lv_nmos w=1.2u l=0.18u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
xmcu4 mlight ph0 mlight vss sg13_lv_nmos w=1.2u l=0.18u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=2
xmcu5 mheavy ph0 mheavy vss sg13_lv_nmos w=1.2u l=0.18u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=4

* identical buffers to the sense flop
* A slow first inverter averages ph0's fall, which injection reshapes, so a small buffer
* read equal falls where injection still retarded the ring by 6 ps; at four times the size
* the residue is 2.4 ps at tt_1v20_25c.
xbinj1p injb ph0 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 ad=0.544p as=1.088p pd=3.88u ps=7.76u ; sharp, so inj follows ph0's own crossing
xbinj1n injb ph0 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u ; sharp, so inj follows ph0's own crossing
xbinj2p inj injb vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=4 ad=1.088p as=1.632p pd=7.76u ps=11.64u ; drives the sense flop
xbinj2n inj injb vss vss sg13_lv_nmos w=4.0u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u ; drives the sense flop
xbown1p ownb rep vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 ad=0.544p as=1.088p pd=3.88u ps=7.76u ; as the inj buffer
xbown1n ownb rep vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u ; as the inj buffer
xbown2p own ownb vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=4 ad=1.088p as=1.632p pd=7.76u ps=11.64u ; drives the sense flop
xbown2n own ownb vss vss sg13_lv_nmos w=4.0u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u ; drives the sense flop

* bias decoupling
* Without it, the reference branch's current pulses each window ride on pbias and
* nbias, and an injection-locked ring at the right code wandered 0.6 % in period.
xmcap_p vdd pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; about 0.3 pf, strongly inverted at pbias
xccap_n nbias vss cap_cmim w=20u l=20u ; about 0.6 pf, nbias sits near threshold so a mos cap would be weak

cw_rep rep vss 4f ; wire estimate, as ph0
cw_inj inj vss 3f ; wire estimate
cw_own own vss 3f ; wire estimate
cw_ph0 ph0 vss 4f ; wire estimate
cw_divider_clock divider_clock vss 6f ; wire estimate, out to the divider
cw_ph1 ph1 vss 4f ; wire estimate
cw_ph2 ph2 vss 4f ; wire estimate
cw_nbias nbias vss 5f ; wire estimate
cw_win win vss 2f ; wire estimate
cw_edge edge vss 2f ; wire estimate
.ends ring
