current_design pll_control

set period 26.667
create_clock -name ref_clk -period $period [get_ports ref_clk]
set_clock_uncertainty -setup 0.2 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]

set host_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set host_outputs [get_ports {reg_read_data[*] locked lost_lock calibration_failure refused_write state[*]}]
set core_outputs [get_ports {fast_settle osc_enable preset[*] band[*] ratio[*] alpha[*] icode[*]}]
set release_outputs [get_ports {div_reset hold_n pump_enable}]
set crossing_inputs [get_ports {gray[*] rst_n}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]

# the host's bus registers on ref_clk, a third of the period for their clock
# to output and the wire here, and a 0.5 ns clock to output at the least
set_input_delay {*}$outside -max 9.0 $host_inputs
set_input_delay {*}$outside -min 0.5 $host_inputs

# the host samples read data and status on the next ref_clk edge, with a
# third of the period for the wire and its setup and no hold time
set_output_delay {*}$outside -max 9.0 $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs

# pll_core takes its codes through 4 ns of wire and buffering before the
# next reference edge, and holds them for no time after it
set_output_delay {*}$outside -max 4.0 $core_outputs
set_output_delay {*}$outside -min 0.0 $core_outputs

# div_reset's fall places the first divided edge and the pumps' start the first
# comparison, one for one, so these three are bounded from the reference edge at
# ref_clk, the clock tree's latency included. The bound stays inside the 4 ns
# release error that the relock estimate allows. It takes no latency at its far
# end, and the zero output delays keep it as written and give hold the same
# check as the other codes.
set_output_delay {*}$outside -max 0.0 $release_outputs
set_output_delay {*}$outside -min 0.0 $release_outputs
set_max_delay 3.0 -from [get_clocks ref_clk] -to $release_outputs

# The Gray count comes from the divided clock and rst_n from the host's reset,
# both asynchronous to ref_clk. Their zero input delay, with no reference pin,
# only gives the bounds below a clock to start from.
set_input_delay -clock ref_clk 0.0 $crossing_inputs

# Gray bits must reach the first synchroniser stage within 2 ns of each other,
# well inside a divided cycle, so a capture is never more than one count off.
# Hold is meaningless on a crossing that the two stages resolve.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {gray[*]}]
set_false_path -hold -from [get_ports {gray[*]}]

# rst_n asserts at once and is released through the reset synchroniser, so only
# its wire to the two stages is bounded and removal is not checked
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
