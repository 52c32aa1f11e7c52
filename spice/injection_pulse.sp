.subckt injection_pulse in en n10 nbias win edge arm reach vdd vss

* input buffer
xmn1 inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; light load on the delay line
xmp1 inb in vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn2 a inb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; fans out to three paths
xmp2 a inb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* first half window, rc delay to the edge
xmn3 rd1 a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; on-resistance well below the rppd
xmp3 rd1 a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xr1 rd1 rc1 vss rppd w=0.5u l=9u ; about 4.7k, sets half the window
xc1 rc1 vss cap_cmim w=3u l=3u ; about 14f
xmn4 m rc1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small, slow input
xmp4 m rc1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* edge driver
xmn5 e1 m vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the edge driver hard
xmp5 e1 m vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmn6 edge e1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.425p as=0.85p pd=3.18u ps=6.36u ; fast rise into 20f of gates and wire
xmp6 edge e1 vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=2 ad=0.6375p as=1.275p pd=4.43u ps=8.86u

* second half window, same rc to the window's end
xmn7 rd2 m vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp7 rd2 m vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xr2 rd2 rc2 vss rppd w=0.5u l=8u ; shorter than the first, centres the edge
xc2 rc2 vss cap_cmim w=3u l=2u ; about 9.4f

* At N = 8 the second half runs on xc2 alone. A full-length pull-down after the edge reaches
* the ring's rise half a period later and makes a second, weak stable point in the map.
xc4 rc4 vss cap_cmim w=1.5u l=1.2u ; about 2.9f, with the gate's junctions the former 14f at N = 10
xmn20 rc2 n10 rc4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; joins xc4 at N = 10
xmp20 rc2 n10b rc4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn21 n10b n10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp21 n10b n10 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmn8 c1 rc2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp8 c1 rc2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmn9 c c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp9 c c1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* window start, matched to the end's inverters
xmn10 ad1 a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp10 ad1 a vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmn11 ad2 ad1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp11 ad2 ad1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* window gate, the sampled en low holds win low
xmp12 winb ad2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmp13 winb c vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmp14 winb held vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn12 winb ad2 s1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; three in series
xmn13 s1 c s2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn14 s2 held vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn15 win winb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmp15 win winb vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 ad=0.3825p as=0.3825p pd=2.93u ps=2.93u

* arm rises with the window and falls with the reference, half a period later
xmn16 armb ad2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; small load on the window start
xmp16 armb ad2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmn17 arm armb vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; drives two flops
xmp17 arm armb vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.4352p as=0.4352p pd=2.92u ps=2.92u

* en sampled when arm falls, so that a change from the logic's clock tree, which can come
* while a window is open, applies from the next window on and to the whole of it
xmsp sample armb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; local copy of arm, keeps arm's load
xmsn sample armb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmmtn en sample m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; master follows en while arm is high
xmmtp en armb m1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmm1n m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmm1p m2 m1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmm2n m3 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmm2p m3 m2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmmfn m3 armb m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; master holds while arm is low
xmmfp m3 sample m1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmstn m2 armb h1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; slave follows the master while arm is low
xmstp m2 sample h1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmh1n held h1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the window gate
xmh1p held h1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmh2n h2 held vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmh2p h2 held vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmhfn h2 sample h1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; slave holds while arm is high
xmhfp h2 armb h1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* reach, two starved stages after the window closes, biased as the ring
* The stages' nmos sit on a local copy of nbias, because on the ring's own nbias their
* switching at the reference's falling edge moved the ring's phase by 3.5 ps.
* Injection still moves falls that come up to about 500 ps after the edge, and the own flop
* takes about 200 ps to report one, so reach follows the window's close by about three
* stage delays, which track the ring's over corners and at both N.
xmbr1 pbr nbias vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; a quarter of the ring's pbias mirror
xmbr2 pbr pbr vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; a quarter of the ring's pbias diode
xmbr3 nbr pbr vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; local nbias copy
xmbr4 nbr nbr vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; as a reach starve nmos
xmrs1a rsp1 pbr vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; a quarter of a ring stage
xmrs1b rr1 c rsp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmrs1c rr1 c rsn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrs1d rsn1 nbr vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; a quarter of a ring stage
cw_rr1 rr1 vss 12f ; a quarter of a ring node's load, estimate
xmrs2a rsp2 pbr vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmrs2b rr2 rr1 rsp2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmrs2c rr2 rr1 rsn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrs2d rsn2 nbr vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
cw_rr2 rr2 vss 12f ; a quarter of a ring node's load, estimate
xmn18 reach rr2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; drives one flop's clock
xmp18 reach rr2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

cw_win win vss 3f ; wire estimate
cw_arm arm vss 3f ; wire estimate
cw_reach reach vss 3f ; wire estimate
cw_edge edge vss 5f ; wire estimate

.ends injection_pulse
