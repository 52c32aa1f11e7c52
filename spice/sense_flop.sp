.subckt sense_flop inj own arm reach q hit vdd vss

* falls of inj and own as rising clocks, equal loads on both
xn_ii injr inj vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; small, equal on both inputs
xp_ii injr inj vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_io ownr own vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; small, equal on both inputs
xp_io ownr own vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u

* first fall of inj since arm rose
xn_fic1 fickb injr vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; local clock, equal in every flop
xp_fic1 fickb injr vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fic2 fick fickb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fic2 fick fickb vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fit1 arm fickb fim vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; master open while the clock is low
xp_fit1 arm fick fim vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fim1 fimb fim vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fim1 fimb fim vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fim2 fimf fimb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak keeper
xp_fim2 fimf fimb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_fit2 fimf fick fim vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fit2 fimf fickb fim vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fit3 fimb fick fis vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; slave open while the clock is high
xp_fit3 fimb fickb fis vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fis1 fi fis vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fis1 fi fis vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fis2 fisf fi vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak keeper
xp_fis2 fisf fi vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_fit4 fisf fickb fis vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fit4 fisf fick fis vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u

* first fall of own since arm rose
xn_foc1 fockb ownr vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; local clock, equal in every flop
xp_foc1 fockb ownr vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_foc2 fock fockb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_foc2 fock fockb vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fot1 arm fockb fom vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; master open while the clock is low
xp_fot1 arm fock fom vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fom1 fomb fom vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fom1 fomb fom vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fom2 fomf fomb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak keeper
xp_fom2 fomf fomb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_fot2 fomf fock fom vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fot2 fomf fockb fom vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fot3 fomb fock fos vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; slave open while the clock is high
xp_fot3 fomb fockb fos vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fos1 fo fos vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fos1 fo fos vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fos2 fosf fo vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak keeper
xp_fos2 fosf fo vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_fot4 fosf fockb fos vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fot4 fosf fock fos vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u

* equal loads on fi and fo, fob feeds the hit flop
xn_bi fib fi vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; dummy, matches fo's load
xp_bi fib fi vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_bo fob fo vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_bo fob fo vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
cw_fib fib vss 2f ; estimate of the hit flop's input on fob

* mutual exclusion, the first request holds its side low until both drop
xn_moa won fo mom vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ; cross-coupled, regenerates a near tie
xn_mob mom wij vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xp_moa won fo vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xp_mob won wij vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_mia wij fi mim vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_mib mim won vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xp_mia wij fi vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xp_mib wij won vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u

* buffers between the mutual exclusion and the latch
* The latch's gate load on won and wij changes with the stored decision, which gave the
* comparison 3.3 ps of hysteresis, so each side sees one inverter input alone.
xn_bwo1 wonb won vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; small, equal on both sides
xp_bwo1 wonb won vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_bwo2 wond wonb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_bwo2 wond wonb vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_bwi1 wijb wij vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; small, equal on both sides
xp_bwi1 wijb wij vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_bwi2 wijd wijb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_bwi2 wijd wijb vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u

* closes the latch while arm is low
xn_le closed arm vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_le closed arm vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u

* decision held until the next arming decides, own first sets q
* The first-fall flops clear after arm falls, in either order, so the latch stays closed until the next arming and the mutual exclusion cannot hand it to the loser.
xn_lqa qi wond lqm vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xn_lqe qi closed lqm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds only, while arm is low
xn_lqb lqm qib vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_lqe lqp closed vdd vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=0.4284p as=0.4284p pd=3.2u ps=3.2u ; wide, so the set device in series keeps its size and most of its drive
xp_lqa qi wond lqp vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_lqb qi qib vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xn_lba qib wijd lbm vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xn_lbe qib closed lbm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds only, while arm is low
xn_lbb lbm qi vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_lbe lbp closed vdd vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=0.4284p as=0.4284p pd=3.2u ps=3.2u ; wide, so the set device in series keeps its size and most of its drive
xp_lba qib wijd lbp vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_lbb qib qi vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xn_oq1 qn qi vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_oq1 qn qi vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_oq2 q qn vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ; drives the logic's input flop
xp_oq2 q qn vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 ad=0.3264p as=0.3264p pd=2.6u ps=2.6u

* own fell before reach rose, stored inverted
xn_fhc1 fhckb reach vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; local clock, equal in every flop
xp_fhc1 fhckb reach vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fhc2 fhck fhckb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fhc2 fhck fhckb vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fht1 fob fhckb fhm vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; master open while the clock is low
xp_fht1 fob fhck fhm vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fhm1 fhmb fhm vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fhm1 fhmb fhm vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fhm2 fhmf fhmb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak keeper
xp_fhm2 fhmf fhmb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_fht2 fhmf fhck fhm vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fht2 fhmf fhckb fhm vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fht3 fhmb fhck fhs vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ; slave open while the clock is high
xp_fht3 fhmb fhckb fhs vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fhs1 hitb fhs vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fhs1 hitb fhs vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_fhs2 fhsf hitb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak keeper
xp_fhs2 fhsf hitb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn_fht4 fhsf fhckb fhs vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xp_fht4 fhsf fhck fhs vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xn_oh hit hitb vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ; drives the logic's input flop
xp_oh hit hitb vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 ad=0.3264p as=0.3264p pd=2.6u ps=2.6u

cw_q q vss 3f ; wire estimate
cw_hit hit vss 3f ; wire estimate
.ends sense_flop
