divider bench

.csparam supply = {vdd}
vsup vdd 0 {vdd}
vdivider vdd_divider 0 {vdd}

* ph2 stand-in with 60 ps edges through a source resistance and two kit inverters
vclock source 0 pulse(0 {vdd} 0.2n 60p 60p 440p 1n)
rsource source clock_a 200
xdrive1 clock_b clock_a vdd 0 sg13g2_inv_1
xdrive2 clock clock_b vdd 0 sg13g2_inv_1

* mode and reset from kit buffers
vmode mode_a 0 dc {vdd}
xmode n10 mode_a vdd 0 sg13g2_buf_1
vreset reset_a 0 pwl(0 0 3n 0 3.05n {vdd})
xreset rst_n reset_a vdd 0 sg13g2_buf_1

xdivider clock n10 rst_n div js0 js1 js2 js3 js4 vdd_divider 0 divider

* the logic's sampling flops and the cell on div
xflop0 q0 qn0 ref js0 rst_n vdd 0 sg13g2_dfrbp_1
xflop1 q1 qn1 ref js1 rst_n vdd 0 sg13g2_dfrbp_1
xflop2 q2 qn2 ref js2 rst_n vdd 0 sg13g2_dfrbp_1
xflop3 q3 qn3 ref js3 rst_n vdd 0 sg13g2_dfrbp_1
xflop4 q4 qn4 ref js4 rst_n vdd 0 sg13g2_dfrbp_1
vref ref 0 dc 0
xguard guard div vdd 0 sg13g2_inv_1

.tran 4p 32n
.control
set num_threads=1
let mid = 0.5 * supply
set failed = 0

* power at 1 GHz, n = 10
tran 4p 32n
let current = 1
meas tran current avg i(vdivider) from=12n to=32n
if current > 0
  set failed = 1
end
let power_uw = -current * supply * 1e6
set power = "$&power_uw"

* ratio over five output periods at 1.25 GHz, n = 10
alter @vclock[pulse] = [ 0 $&supply 0.2n 60p 60p 340p 800p ]
tran 4p 54n
let span = -1
meas tran span trig v(div) val=$&mid rise=2 targ v(div) val=$&mid rise=7
if span < 0
  set failed = 1
end
let ok = abs(span / (5 * 800p) - 10) lt 0.01
set div10 = "$&ok"

* n = 8, stage 4 held in reset
alter vmode dc = 0
tran 4p 44n
let span = -1
let js4_max = 10
meas tran span trig v(div) val=$&mid rise=2 targ v(div) val=$&mid rise=7
meas tran js4_max max v(js4) from=4n to=44n
if span < 0 or js4_max > 5
  set failed = 1
end
let ok = (abs(span / (5 * 800p) - 8) lt 0.01) and (js4_max lt 0.1 * supply)
set div8 = "$&ok"

if $failed eq 0
  echo "div10_ok = $div10"
  echo "div8_ok = $div8"
  echo "power_uw = $power"
else
  echo "Error: divider measures failed"
end
.endc
.end
