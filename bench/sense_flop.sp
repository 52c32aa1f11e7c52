sense flop bench

.csparam supply = {vdd}
vsup vdd 0 {vdd}
vflop vdd_flop 0 {vdd}

* inj and own stand-ins at 1 GHz, running before arm so the flops start cleared, 60 ps edges through a source resistance and two kit inverters
vinj inj_source 0 pulse({vdd} 0 0.2n 60p 60p 440p 1n)
rinj inj_source inj_a 200
xinj1 inj_b inj_a vdd 0 sg13g2_inv_1
xinj2 inj inj_b vdd 0 sg13g2_inv_1
vown own_source 0 pulse({vdd} 0 0.2n 60p 60p 440p 1n)
rown own_source own_a 200
xown1 own_b own_a vdd 0 sg13g2_inv_1
xown2 own own_b vdd 0 sg13g2_inv_1

* arm from 1 ns for half a reference period, reach 400 ps after the first falls
varm arm_source 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
rarm arm_source arm_a 200
xarm1 arm_b arm_a vdd 0 sg13g2_inv_1
xarm2 arm arm_b vdd 0 sg13g2_inv_1
vreach reach_source 0 pulse(0 {vdd} 1.7n 60p 60p 4.94n 10n)
rreach reach_source reach_a 200
xreach1 reach_b reach_a vdd 0 sg13g2_inv_1
xreach2 reach reach_b vdd 0 sg13g2_inv_1

xflop inj own arm reach q hit vdd_flop 0 sense_flop
* Start with q low, as a decision of inj first leaves it. The latch is closed while arm is low, so it would otherwise keep the operating point's arbitrary state until the first decision.
.ic v(xflop.qi)=0

* the logic's input flops
xloadq q_q q_qn ref q vdd vdd 0 sg13g2_dfrbp_1
xloadh h_q h_qn ref hit vdd vdd 0 sg13g2_dfrbp_1
vref ref 0 dc 0

.tran 1p 3n
.control
set num_threads=1
option method=trap
let mid = 0.5 * supply
set failed = 0

* bisection on own's fall against inj's for the lead at which q flips
set early = 0.15n
set late = 0.25n
set lead_one = 1
set lead_zero = -1
repeat 14
  let delay = 0.5 * ($early + $late)
  alter @vown[pulse] = [ $&supply 0 $&delay 60p 60p 440p 1n ]
  tran 1p 3n
  let ti = -1
  let to = -1
  let qv = -10
  meas tran ti when v(inj)=$&mid fall=2
  meas tran to when v(own)=$&mid fall=2
  meas tran qv find v(q) at=2.9n
  if ti < 0 or to < 0 or qv < -1
    set failed = 1
  end
  let lead = ti - to
  if qv > mid
    set early = "$&delay"
    set lead_one = "$&lead"
  else
    set late = "$&delay"
    set lead_zero = "$&lead"
  end
end
let offset_ps = 0.5 * ($lead_one + $lead_zero) * 1e12
let window_ps = ($lead_one - $lead_zero) * 1e12
if window_ps < 0 or window_ps > 0.1
  set failed = 1
end
set offset = "$&offset_ps"

* falls after reach are misses, falls before it hits
alter @vown[pulse] = [ $&supply 0 0.9n 60p 60p 440p 1n ]
alter @vinj[pulse] = [ $&supply 0 0.9n 60p 60p 440p 1n ]
tran 1p 3n
let hv = -10
meas tran hv find v(hit) at=2.9n
if hv < -1 or hv > mid
  set failed = 1
end
alter @vown[pulse] = [ $&supply 0 0.2n 60p 60p 440p 1n ]
alter @vinj[pulse] = [ $&supply 0 0.2n 60p 60p 440p 1n ]
tran 1p 3n
let hv = -10
meas tran hv find v(hit) at=2.9n
if hv < mid
  set failed = 1
end

* fall to q with own 100 ps first
alter @vown[pulse] = [ $&supply 0 0.1n 60p 60p 440p 1n ]
tran 1p 3n
let f2q = -1
meas tran f2q trig v(own) val=$&mid fall=2 targ v(q) val=$&mid rise=1
if f2q < 0
  set failed = 1
end
let fall_to_q_ps = f2q * 1e12
set fall_to_q = "$&fall_to_q_ps"

* power over one reference period, both inputs at 1 GHz
tran 2p 12n
let current = 1
meas tran current avg i(vflop) from=1n to=11n
if current > 0
  set failed = 1
end
let power_uw = -current * supply * 1e6
set power = "$&power_uw"

* q held after arm falls, 40 ps decisions in both orders
* The loser's input skips one fall, so its flop clears a ring period after the winner's, as when arm falls between the two clearing falls.
alter @varm[pulse] = [ 0 $&supply 1.5n 60p 60p 1.4n 10n ]
foreach own_first 1 0
  if $own_first eq 1
    alter @vown[pulse] = [ $&supply 0 0.16n 60p 60p 440p 1n ]
    alter @vinj[pulse] = [ $&supply 0 0.24n 60p 60p 440p 1.96n ]
  else
    alter @vinj[pulse] = [ $&supply 0 0.16n 60p 60p 440p 1n ]
    alter @vown[pulse] = [ $&supply 0 0.24n 60p 60p 440p 1.96n ]
  end
  tran 1p 5n
  let tr = -1
  let ti = -1
  let to = -1
  let tf = -1
  let qa = -10
  let qlow = -10
  let qhigh = -10
  meas tran tr when v(arm)=$&mid rise=1
  meas tran tf when v(arm)=$&mid fall=1
  if tr < 0 or tf < 0
    set failed = 1
  else
    meas tran ti when v(inj)=$&mid fall=1 td=$&tr
    meas tran to when v(own)=$&mid fall=1 td=$&tr
    meas tran qa find v(q) at=$&tf
    meas tran qlow min v(q) from=$&tf to=5n
    meas tran qhigh max v(q) from=$&tf to=5n
  end
  let lead = (ti - to) * (2 * $own_first - 1)
  if ti < 0 or to < 0 or lead < 35e-12 or lead > 45e-12
    set failed = 1
  end
  if qa < -1 or qlow < -1 or qhigh < -1
    set failed = 1
  end
  if (qa > mid) ne $own_first
    set failed = 1
  end
  let change = qa - qlow
  if qhigh - qa > change
    let change = qhigh - qa
  end
  set change_$own_first = "$&change"
end

if $failed eq 0
  echo "offset_ps = $offset"
  echo "fall_to_q_ps = $fall_to_q"
  echo "power_uw = $power"
  echo "q_change_own_first_v = $change_1"
  echo "q_change_inj_first_v = $change_0"
else
  echo "Error: sense flop measures failed"
end
.endc
.end
