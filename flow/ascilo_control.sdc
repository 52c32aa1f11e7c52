# clocks
create_clock -name clk -period 10.0 [get_ports clk]

# the divided clock at its fastest, the ring's top at the fast corner (1.88 GHz) over N = 8
set divided_period 4.0
create_clock -name div -period $divided_period [get_ports div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# drive, load and derate
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port, from the host on the same reference clock
set register_inputs [get_ports {write address[*] write_data[*]}]
set_input_delay -clock clk -max 4.0 $register_inputs
set_input_delay -clock clk -min 0.1 $register_inputs

# The sense flop decides on the first falls after arm rises, within one ring period of the
# delayed edge, and holds the decision until the next arming. Flops on the falling edge take
# it, and the tracker reaches them through half a period.
set_input_delay -clock clk -max 4.0 [get_ports {early hit}]
set_input_delay -clock clk -min 0.3 [get_ports {early hit}]

# reset is released on the reference clock by the reset synchroniser upstream, soon enough
# for the falling-edge flops to recover half a period later
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.1 [get_ports rst_n]

# the divided domain releases its reset through its own two flops
set_false_path -from [get_ports rst_n] -to [get_clocks div]

# codes to the analog blocks and status to the host
set_output_delay -clock clk -max 2.0 [get_ports {range[*] coarse[*] trim[*] dly[*] inj_en n10}]
set_output_delay -clock clk -min 0.0 [get_ports {range[*] coarse[*] trim[*] dly[*] inj_en n10}]
set_output_delay -clock clk -max 4.0 [get_ports {read_data[*] state[*] locked lost failed}]
set_output_delay -clock clk -min 0.0 [get_ports {read_data[*] state[*] locked lost failed}]

# The effective code crosses to the divided clock's rising edge as a Gray word that changes
# one bit a reference period, with the move's request beside it, so their bits are bounded
# to arrive within 1 ns of the reference edge, which bounds the word's skew. A move's code is
# set with its request and loaded at the falling edge after the request is seen, half a
# divided period at the least, so it is bounded to 2 ns. The move's pair is set a reference
# period before its request, so it is bounded to 6 ns. n10 changes only with a write of the
# control register, which restarts the sequence and moves the code by request, so its paths
# into the divided domain are false.
set_max_delay -from [get_clocks clk] -rise_to [get_clocks div] -ignore_clock_latency 1.0
set_max_delay -from [get_clocks clk] -fall_to [get_clocks div] -ignore_clock_latency 2.0
set_max_delay -from [get_cells {crossing.pair_fine* crossing.pair_fraction*}] \
    -fall_to [get_clocks div] -ignore_clock_latency 6.0
set_false_path -from [get_cells {registers.n10*}] -to [get_clocks div]
set_false_path -hold -from [get_clocks clk] -to [get_clocks div]

# The bank's integer and the windows' lengths are decoded from the sampled word between the
# rising and the falling edge of div. The code holds still while the ring is searched, so the
# bound is half the divided period in lock, 5 ns, rather than half the 4 ns above.
set_max_delay -rise_from [get_clocks div] -fall_to [get_clocks div] 4.5

# the Gray-coded guard count crosses to the reference clock through two flops, and a move's
# acknowledge through a falling-edge and a rising-edge flop, so only their bits' spread is
# bounded, to one divided period
set_max_delay -from [get_clocks div] -to [get_clocks clk] -ignore_clock_latency $divided_period
set_false_path -hold -from [get_clocks div] -to [get_clocks clk]

# the Johnson state changes one bit a ring cycle and is sampled by two flops, so the bits'
# spread must stay under one ring cycle at the ring's top
set_input_delay -clock clk 0.0 [get_ports {js[*]}]
set_max_delay -from [get_ports {js[*]}] -ignore_clock_latency 0.5
set_false_path -hold -from [get_ports {js[*]}]

# fx follows the Johnson state through gates, whose delay moves every window alike, so its
# bound only keeps the path from growing unnoticed. The windows' steering changes as div
# falls and must reach fx within the two ring cycles, 2 ns at 1.0 GHz, after which the held
# flops let it through; that handover passes js[1] through at least four cells, so the bound
# is 2.5 ns. The output delay only makes fx an endpoint of these bounds.
set_output_delay -clock clk 0.0 [get_ports {fx[*]}]
set_max_delay -from [get_ports {js[*]}] -to [get_ports {fx[*]}] -ignore_clock_latency 2.5
set_max_delay -from [get_clocks div] -to [get_ports {fx[*]}] 2.5

# The bank's integer leaves the falling-edge register as the state enters 0, and its delay
# from div, the clock tree's included, shifts its change against the windows. 1.5 ns is one
# and a half ring cycles at 1.0 GHz.
set_output_delay -clock div 0.0 [get_ports {fine[*]}]
set_max_delay -from [get_clocks div] -to [get_ports {fine[*]}] 1.5

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
