reference path into the injection pulse, window, edge, arm and reach with their loads, then a skip and a resume at reference edges


vdd vdd 0 {vdd}
vss vss 0 0

* separate supply for the block under test, for its power alone
vdut vdut 0 {vdd}

* reference through 50 ohm, 100 ps edges, the receiver and the delay line at the loop's code (8)
vref src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rsrc src ref_in 50
cref ref_in 0 20f
xreceiver ref_in ref_clk vdd vss reference_receiver
xclock clock ref_clk vdd vss sg13g2_buf_2
xdelay ref_clk tie_lo tie_lo tie_lo tie_hi tie_lo in vdd vss delay_line

* Injection on for two windows, off from the reference edge at 21 ns and on again from the
* one at 41 ns. en is sampled when arm falls, so the window at 21 ns stays whole, the one at
* 31 ns is absent, the one at 41 ns stays absent and the one at 51 ns is whole.
ven enc 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 41n 0 41.1n {vdd})
xbuf en enc vdd vss sg13g2_buf_1

* ring bias from the coarse dac at mid-scale, range 2
xdac tie_lo tie_lo tie_lo tie_lo tie_hi tie_lo tie_hi nbias vdd vss coarse_dac
xtiehi tie_hi vdd vss sg13g2_tiehi
xtielo tie_lo vdd vss sg13g2_tielo

xpulse in en nbias win edge arm reach vdut vss injection_pulse

* reference branches of the ring and its replica on edge, window gates on win, sense flop on arm and reach
xload1 load1 edge vdd vss sg13g2_inv_1
xload2 load2 edge vdd vss sg13g2_inv_1
xload3 load3 win edge vdd vss sg13g2_nand2_1
xflop tie_hi tie_hi arm reach q hit vdd vss sense_flop

.option klu

.control
set num_threads=1
option method=trap
let supply = @vdd[dc]
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9
let step = 0.01
let supply_low = supply - step
let supply_high = supply + step
let half_low = supply_low / 2
let half_high = supply_high / 2
tran 2p 62n

* a failed measure keeps the old value, so start from an impossible one
let t_win_rise = -1
let t_win_fall = -1
let t_edge = -1
let t_edge_off = -1
let t_edge_10 = -1
let t_edge_90 = -1
let t_arm = -1
let t_arm_fall = -1
let t_reach = -1
let win_max_off = -1
let win_max_low = -1
let t_skip_rise = -1
let t_skip_fall = -1
let t_resume_rise = -1
let t_resume_fall = -1
let skip_next_max = -1
let resume_same_max = -1
let i_avg = 1
* the first window follows the sampling flop's state at the operating point, so timing
* starts from the second reference edge
meas tran t_win_rise when v(win)=$&half rise=1 td=8n
meas tran t_win_fall when v(win)=$&half fall=1 td=8n
meas tran t_edge when v(edge)=$&half rise=2
meas tran t_edge_off when v(edge)=$&half rise=4
meas tran t_edge_10 when v(edge)=$&low rise=2
meas tran t_edge_90 when v(edge)=$&high rise=2
meas tran t_arm when v(arm)=$&half rise=2
meas tran t_arm_fall when v(arm)=$&half fall=2
meas tran t_reach when v(reach)=$&half rise=2
meas tran win_max_low max v(win) from=16n to=20n
meas tran win_max_off max v(win) from=28n to=34n

* en changing at the reference edge, off at 21 ns and on at 41 ns
meas tran t_skip_rise when v(win)=$&half rise=1 td=18n
meas tran t_skip_fall when v(win)=$&half fall=1 td=18n
meas tran skip_next_max max v(win) from=28n to=38n
meas tran resume_same_max max v(win) from=38n to=48n
meas tran t_resume_rise when v(win)=$&half rise=1 td=48n
meas tran t_resume_fall when v(win)=$&half fall=1 td=48n
meas tran i_avg avg i(vdut) from=10.5n to=20.5n

let ok = 1
if t_win_rise < 11n | t_win_rise > 13n | t_win_fall < t_win_rise | t_edge < t_win_rise
  let ok = 0
end
if t_edge_10 < 11n | t_edge_90 < t_edge_10
  let ok = 0
end
if t_arm < 11n | t_arm_fall < t_arm | t_reach < t_win_fall
  let ok = 0
end
if t_edge_off < 31n | win_max_off < 0 | win_max_low < 0 | i_avg > 0
  let ok = 0
end
if t_skip_rise < 21n | t_skip_rise > 23n | t_skip_fall < t_skip_rise | skip_next_max < 0 | resume_same_max < 0
  let ok = 0
end
if t_resume_rise < 51n | t_resume_rise > 53n | t_resume_fall < t_resume_rise
  let ok = 0
end
if ok = 1
  let win_width_ps = (t_win_fall - t_win_rise) * 1e12
  let edge_offset_ps = (t_edge - t_win_rise) * 1e12
  let win_off_when_disabled = 0
  if win_max_off < 0.1 * supply & win_max_low < 0.1 * supply
    let win_off_when_disabled = 1
  end
  let edge_rise_ps = (t_edge_90 - t_edge_10) * 1e12
  let power_uw = -i_avg * supply * 1e6
  echo "win_width_ps = $&win_width_ps"
  echo "edge_offset_ps = $&edge_offset_ps"
  echo "edge_rise_ps = $&edge_rise_ps"
  echo "win_off_when_disabled = $&win_off_when_disabled"
  let arm_after_win_ps = (t_arm - t_win_rise) * 1e12
  let arm_width_ns = (t_arm_fall - t_arm) * 1e9
  let reach_after_close_ps = (t_reach - t_win_fall) * 1e12
  echo "arm_after_win_ps = $&arm_after_win_ps"
  echo "arm_width_ns = $&arm_width_ns"
  echo "reach_after_close_ps = $&reach_after_close_ps"
  echo "power_uw = $&power_uw"
  let skip_same_width_ps = (t_skip_fall - t_skip_rise) * 1e12
  let skip_next_peak_mv = skip_next_max * 1e3
  let resume_same_peak_mv = resume_same_max * 1e3
  let resume_next_width_ps = (t_resume_fall - t_resume_rise) * 1e12
  let en_sampled_at_arm_fall = 0
  if abs(skip_same_width_ps - win_width_ps) < 2 & abs(resume_next_width_ps - win_width_ps) < 2
    if skip_next_max < 0.1 * supply & resume_same_max < 0.1 * supply
      let en_sampled_at_arm_fall = 1
    end
  end
  echo "skip_same_width_ps = $&skip_same_width_ps"
  echo "skip_next_peak_mv = $&skip_next_peak_mv"
  echo "resume_same_peak_mv = $&resume_same_peak_mv"
  echo "resume_next_width_ps = $&resume_next_width_ps"
  echo "en_sampled_at_arm_fall = $&en_sampled_at_arm_fall"
else
  echo "error: a measure failed"
end

* reference path from ref_in to edge at the supply and 10 mV to either side, each side a run
* from its own operating point; ref_in is read at the source's half, edge at its supply's.
* A vector made after a run belongs to that run's plot, so each side's delay is kept in a variable.
let t_ref = -1
let t_path_edge = -1
meas tran t_ref when v(ref_in)=$&half rise=1 td=8n
meas tran t_path_edge when v(edge)=$&half rise=1 td=8n
let path_mid = t_path_edge - t_ref
set path_mid = "$&path_mid"
set t_ref = "$&t_ref"

alter vdd dc = $&supply_low
alter vdut dc = $&supply_low
tran 2p 14n
let t_ref_low = -1
let t_edge_low = -1
meas tran t_ref_low when v(ref_in)=$&half rise=1 td=8n
meas tran t_edge_low when v(edge)=$&half_low rise=1 td=8n
let path_low = t_edge_low - t_ref_low
set path_low = "$&path_low"
set t_ref_low = "$&t_ref_low"

alter vdd dc = $&supply_high
alter vdut dc = $&supply_high
tran 2p 14n
let t_ref_high = -1
let t_edge_high = -1
meas tran t_ref_high when v(ref_in)=$&half rise=1 td=8n
meas tran t_edge_high when v(edge)=$&half_high rise=1 td=8n
let path_high = t_edge_high - t_ref_high
let path_mid = $path_mid
let path_low = $path_low
let t_ref = $t_ref
let t_ref_low = $t_ref_low

let path_ok = 1
if t_ref < 11n | t_ref_low < 11n | t_ref_high < 11n
  let path_ok = 0
end
if path_mid <= 0 | path_low <= 0 | path_high <= 0 | path_mid > 5n | path_low > 5n | path_high > 5n
  let path_ok = 0
end
if path_ok = 1
  let ref_path_ns = path_mid * 1e9
  let ref_path_low_ns = path_low * 1e9
  let ref_path_high_ns = path_high * 1e9
  let ref_path_ps_per_mv = (path_high - path_low) * 1e12 / (2 * step * 1e3)
  let ref_path_low_ps_per_mv = (path_mid - path_low) * 1e12 / (step * 1e3)
  let ref_path_high_ps_per_mv = (path_high - path_mid) * 1e12 / (step * 1e3)
  echo "ref_path_ns = $&ref_path_ns"
  echo "ref_path_low_ns = $&ref_path_low_ns"
  echo "ref_path_high_ns = $&ref_path_high_ns"
  echo "ref_path_ps_per_mv = $&ref_path_ps_per_mv"
  echo "ref_path_low_ps_per_mv = $&ref_path_low_ps_per_mv"
  echo "ref_path_high_ps_per_mv = $&ref_path_high_ps_per_mv"
else
  echo "error: a reference path measure failed"
end
.endc

.end
