loop logic in d_cosim, clocked from an analog reference, codes out through kit buffers

* Run by hand with ngspice -b from the folder that holds loop_logic.vvp,
* built by bench/build_logic.sh, with the kit's OSDI models in .spiceinit.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25
.param vdd=1.2

vdd vdd 0 {vdd}

* 100 MHz reference through a source resistance and a kit buffer
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref ref_source ref_in 200
xref_buffer ref_clk ref_in vdd 0 sg13g2_buf_1

* early high, then low, then alternating every reference cycle
vearly early_source 0 pwl(0 0 3n 0 3.05n {vdd} 303n {vdd} 303.05n 0
+ 503n 0 503.05n {vdd} 513n {vdd} 513.05n 0 523n 0 523.05n {vdd} 533n {vdd} 533.05n 0
+ 543n 0 543.05n {vdd} 553n {vdd} 553.05n 0 563n 0 563.05n {vdd} 573n {vdd} 573.05n 0
+ 583n 0 583.05n {vdd} 593n {vdd} 593.05n 0 603n 0 603.05n {vdd} 613n {vdd} 613.05n 0
+ 623n 0 623.05n {vdd} 633n {vdd} 633.05n 0 643n 0 643.05n {vdd} 653n {vdd} 653.05n 0
+ 663n 0 663.05n {vdd} 673n {vdd} 673.05n 0 683n 0 683.05n {vdd} 693n {vdd} 693.05n 0)
rearly early_source early_in 200
xearly_buffer early early_in vdd 0 sg13g2_buf_1

vreset reset_source 0 pwl(0 0 5n 0 5.1n {vdd})
venable enable_source 0 pwl(0 0 40n 0 40.1n {vdd})

abridge_in [ref_clk early reset_source enable_source] [ref_clk_d early_d rst_n_d enable_d] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

alogic [ref_clk_d early_d rst_n_d enable_d]
+ [c4_d c3_d c2_d c1_d c0_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d settling_d saturated_d] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp" "+coarse=21" "+fine=60"] delay=10p

abridge_out [c4_d c3_d c2_d c1_d c0_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d settling_d]
+ [c4_i c3_i c2_i c1_i c0_i f6_i f5_i f4_i f3_i f2_i f1_i f0_i settling] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=50p t_fall=50p

* code lines driven by kit buffers, each loaded as a code input
xc4 c4 c4_i vdd 0 sg13g2_buf_1
xc3 c3 c3_i vdd 0 sg13g2_buf_1
xc2 c2 c2_i vdd 0 sg13g2_buf_1
xc1 c1 c1_i vdd 0 sg13g2_buf_1
xc0 c0 c0_i vdd 0 sg13g2_buf_1
xf6 f6 f6_i vdd 0 sg13g2_buf_1
xf5 f5 f5_i vdd 0 sg13g2_buf_1
xf4 f4 f4_i vdd 0 sg13g2_buf_1
xf3 f3 f3_i vdd 0 sg13g2_buf_1
xf2 f2 f2_i vdd 0 sg13g2_buf_1
xf1 f1 f1_i vdd 0 sg13g2_buf_1
xf0 f0 f0_i vdd 0 sg13g2_buf_1
cc4 c4 0 5f ; code input and wire estimate
cc3 c3 0 5f ; code input and wire estimate
cc2 c2 0 5f ; code input and wire estimate
cc1 c1 0 5f ; code input and wire estimate
cc0 c0 0 5f ; code input and wire estimate
cf6 f6 0 5f ; code input and wire estimate
cf5 f5 0 5f ; code input and wire estimate
cf4 f4 0 5f ; code input and wire estimate
cf3 f3 0 5f ; code input and wire estimate
cf2 f2 0 5f ; code input and wire estimate
cf1 f1 0 5f ; code input and wire estimate
cf0 f0 0 5f ; code input and wire estimate

.options method=trap
.tran 10p 720n

.control
set wr_singlescale
set wr_vecnames
run
let coarse = 16*(v(c4) gt 0.6) + 8*(v(c3) gt 0.6) + 4*(v(c2) gt 0.6) + 2*(v(c1) gt 0.6) + (v(c0) gt 0.6)
let fine = 64*(v(f6) gt 0.6) + 32*(v(f5) gt 0.6) + 16*(v(f4) gt 0.6) + 8*(v(f3) gt 0.6) + 4*(v(f2) gt 0.6) + 2*(v(f1) gt 0.6) + (v(f0) gt 0.6)
meas tran coarse_start find coarse at=1n
meas tran fine_start find fine at=1n
meas tran fine_frozen find fine at=39n
meas tran fine_after_early_high find fine at=301n
meas tran fine_after_early_low find fine at=501n
meas tran fine_after_alternating find fine at=701n
wrdata cosim_smoke.txt ref_clk early fine coarse settling
.endc

.end
