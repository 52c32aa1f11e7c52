output buffer bench

vsup vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

* ph2 stand-in, 1 GHz with 60 ps edges through a source resistance and two kit inverters
vclock source 0 pulse(0 {vdd} 0.2n 60p 60p 440p 1n)
rsource source clock_a 200
xdrive1 clock_b clock_a vdd 0 sg13g2_inv_1
xdrive2 in clock_b vdd 0 sg13g2_inv_1

xbuffer in out vdd_buffer 0 output_buffer

* clock spine input and its wire
xspine spine out vdd 0 sg13g2_inv_16
cwire out 0 60f ; wire estimate of the spine

.tran 1p 12n
.control
set num_threads=1
run

* thresholds from the measured supply
meas tran supply avg v(vdd_buffer) from=2n to=12n
let low = 0.1 * supply
let mid = 0.5 * supply
let high = 0.9 * supply

* a failed measure keeps its old value, so each starts from a sentinel
let rise = -1
let fall = -1
let delay_up = -1
let delay_down = -1
let current = 1
meas tran rise trig v(out) val=$&low rise=6 targ v(out) val=$&high rise=6
meas tran fall trig v(out) val=$&high fall=6 targ v(out) val=$&low fall=6
meas tran delay_up trig v(in) val=$&mid rise=6 targ v(out) val=$&mid rise=6
meas tran delay_down trig v(in) val=$&mid fall=6 targ v(out) val=$&mid fall=6
meas tran current avg i(vbuffer) from=2.2n to=11.2n

if rise < 0 or fall < 0 or delay_up < 0 or delay_down < 0 or current > 0
  echo "Error: output buffer measures failed"
else
  let rise_ps = rise * 1e12
  let fall_ps = fall * 1e12
  let delay_ps = 0.5 * (delay_up + delay_down) * 1e12
  let skew_ps = (delay_up - delay_down) * 1e12
  let power_uw = -current * supply * 1e6
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "delay_ps = $&delay_ps"
  echo "duty_skew_ps = $&skew_ps"
  echo "power_uw = $&power_uw"
end
.endc
.end
