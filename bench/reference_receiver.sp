reference receiver, 100 MHz reference through 50 ohm


vdd vdd 0 {vdd}
vss vss 0 0

* separate supply for the block under test, for its power alone
vdut vdut 0 {vdd}

vref src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rsrc src ref_in 50

xdut ref_in ref_clk vdut vss reference_receiver

* delay line input and logic clock buffer
xload1 load1 ref_clk vdd vss sg13g2_inv_2
xload2 load2 ref_clk vdd vss sg13g2_buf_2

.control
set num_threads=1
option method=trap
tran 2p 41n

* a failed measure keeps the old value, so start from an impossible one
let t_in = -1
let t_out = -1
let t_10 = -1
let t_90 = -1
let i_avg = 1
let half = @vdd[dc] / 2
let low = @vdd[dc] * 0.1
let high = @vdd[dc] * 0.9
meas tran t_in when v(ref_in)=$&half rise=3
meas tran t_out when v(ref_clk)=$&half rise=3
meas tran t_10 when v(ref_clk)=$&low rise=3
meas tran t_90 when v(ref_clk)=$&high rise=3
meas tran i_avg avg i(vdut) from=20n to=40n
let supply = @vdd[dc]

if t_in > 20n & t_in < 22n & t_out > t_in & t_10 > 0 & t_90 > t_10 & i_avg < 0
  let delay_ps = (t_out - t_in) * 1e12
  let slew_ps = (t_90 - t_10) * 1e12
  let power_uw = -i_avg * supply * 1e6
  echo "delay_ps = $&delay_ps"
  echo "slew_ps = $&slew_ps"
  echo "power_uw = $&power_uw"
else
  echo "error: a measure failed"
end
.endc

.end
