delay line into injection pulse, codes 0 to 31


vdd vdd 0 {vdd}
vss vss 0 0

* the reference starts high so the first rising edge is already settled
vref src 0 pulse({vdd} 0 0.2n 100p 100p 4n 10n)
rsrc src in 50

* code levels through kit buffers
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
xb0 d0 c0 vdd vss sg13g2_buf_1
xb1 d1 c1 vdd vss sg13g2_buf_1
xb2 d2 c2 vdd vss sg13g2_buf_1
xb3 d3 c3 vdd vss sg13g2_buf_1
xb4 d4 c4 vdd vss sg13g2_buf_1

xdelay in d0 d1 d2 d3 d4 out vdd vss delay_line

* ring bias from the coarse dac at mid-scale, range 2
xdac tie_lo tie_lo tie_lo tie_lo en tie_lo en nbias vdd vss coarse_dac
xtie en vdd vss sg13g2_tiehi
xtielo tie_lo vdd vss sg13g2_tielo
xpulse out en nbias win edge arm reach vdd vss injection_pulse

* reference branches of the ring and its replica on edge, window gates on win, sense flop on arm and reach
xload1 load1 edge vdd vss sg13g2_inv_1
xload2 load2 edge vdd vss sg13g2_inv_1
xload3 load3 win edge vdd vss sg13g2_nand2_1
xflop en en arm reach q hit vdd vss sense_flop

.option klu

.control
set num_threads=1
option method=trap
let supply = @vdd[dc]
let half = supply / 2
let delays = vector(32)
let failed = 0

let code = 0
while code < 32
  let rest = code
  let b4 = floor(rest / 16)
  let rest = rest - 16 * b4
  let b3 = floor(rest / 8)
  let rest = rest - 8 * b3
  let b2 = floor(rest / 4)
  let rest = rest - 4 * b2
  let b1 = floor(rest / 2)
  let b0 = rest - 2 * b1
  let v0 = b0 * supply
  let v1 = b1 * supply
  let v2 = b2 * supply
  let v3 = b3 * supply
  let v4 = b4 * supply
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  alter vc4 dc = $&v4
  tran 5p 6.5n

  * a failed measure keeps the old value, so start from an impossible one
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in)=$&half rise=1
  meas tran t_out when v(out)=$&half rise=1
  if t_in < 4n | t_in > 5n | t_out < t_in
    let failed = 1
  end
  let delays[code] = t_out - t_in
  destroy all
  let code = code + 1
end

if failed = 0
  let steps = delays[1,31] - delays[0,30]
  let step_max_ps = maximum(steps) * 1e12
  let step_min_ps = minimum(steps) * 1e12
  let range_ps = (delays[31] - delays[0]) * 1e12
  let delay0_ps = delays[0] * 1e12
  let monotonic = 0
  if step_min_ps > 0
    let monotonic = 1
  end
  echo "step_max_ps = $&step_max_ps"
  echo "step_min_ps = $&step_min_ps"
  echo "range_ps = $&range_ps"
  echo "delay0_ps = $&delay0_ps"
  echo "monotonic = $&monotonic"
else
  echo "error: a measure failed"
end
.endc

.end
