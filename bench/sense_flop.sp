sense flop bench
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam supply = {vdd}
vsup vdd 0 {vdd}
vflop vdd_flop 0 {vdd}

* own stand-in at 1 GHz, 60 ps edges through a source resistance and two kit inverters
vown own_source 0 pulse(0 {vdd} 1n 60p 60p 440p 1n)
rown own_source own_a 200
xown1 own_b own_a vdd 0 sg13g2_inv_1
xown2 d own_b vdd 0 sg13g2_inv_1

* edge stand-in, a first edge while own is low, then the edge under test near 3 ns
vedge edge_source 0 pulse(0 {vdd} 1.75n 60p 60p 565p 1.25n)
redge edge_source edge_a 200
xedge1 edge_b edge_a vdd 0 sg13g2_inv_1
xedge2 clk edge_b vdd 0 sg13g2_inv_1

xflop d clk q vdd_flop 0 sense_flop

* the tracker's input flop
xload tracker_q tracker_qn ref q vdd vdd 0 sg13g2_dfrbp_1
vref ref 0 dc 0

.tran 1p 4.2n
.control
set num_threads=1
let mid = 0.5 * supply
set failed = 0

* bisection on own's delay for the lead of d over clk at which q flips
set early = 0.8n
set late = 1.2n
set lead_one = 1
set lead_zero = -1
repeat 16
  let delay = 0.5 * ($early + $late)
  alter @vown[pulse] = [ 0 $&supply $&delay 60p 60p 440p 1n ]
  tran 1p 4.2n
  let tc = -1
  let td = -1
  let qv = -10
  meas tran tc when v(clk)=$&mid rise=2
  meas tran td when v(d)=$&mid rise=3
  meas tran qv find v(q) at=4.1n
  if tc < 0 or td < 0 or qv < -1
    set failed = 1
  end
  let lead = tc - td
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
if window_ps < 0 or window_ps > 1
  set failed = 1
end
set offset = "$&offset_ps"

* clock to q with own 200 ps early
alter @vown[pulse] = [ 0 $&supply 0.8n 60p 60p 440p 1n ]
tran 1p 4.2n
let c2q = -1
meas tran c2q trig v(clk) val=$&mid rise=2 targ v(q) val=$&mid rise=1
if c2q < 0
  set failed = 1
end
let clk_to_q_ps = c2q * 1e12
set clk_to_q = "$&clk_to_q_ps"

* power over one reference period, own at 1 GHz and edge at 100 MHz
alter @vedge[pulse] = [ 0 $&supply 3n 60p 60p 4.94n 10n ]
tran 2p 14n
let current = 1
meas tran current avg i(vflop) from=3.5n to=13.5n
if current > 0
  set failed = 1
end
let power_uw = -current * supply * 1e6

if $failed eq 0
  echo "offset_ps = $offset"
  echo "clk_to_q_ps = $clk_to_q"
  echo "power_uw = $&power_uw"
else
  echo "Error: sense flop measures failed"
end
.endc
.end
