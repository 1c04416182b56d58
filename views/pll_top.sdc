current_design pll_top

# reference
set period 26.667
create_clock -name ref_clk -period $period [get_ports ref_clk]
set_clock_uncertainty -setup 0.2 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]

# The reference edge is 0.5 ns from 10 to 90 % through 50 ohm. The kit's libraries
# measure slew from 20 to 80 %, which is 0.375 ns of the same ramp.
set_input_transition 0.375 [get_ports ref_clk]
set_drive 0.05 [get_ports ref_clk]

# output clock of the analog macro
# It is declared at N = 16 (600 MHz), the fastest ratio. The loop locks frequency
# only: the phase of clk_out to ref_clk follows the detector's static error and the
# buffer's delay, which no timing arc carries, so the two clocks are not timed
# against each other.
set core [get_cells -hierarchical -filter "ref_name == pll_core"]
set core_clock_pin [get_pins -of_objects $core -filter "name == clk_out"]
create_generated_clock -name clk_out -source [get_ports ref_clk] -multiply_by 16 $core_clock_pin
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks clk_out]

# the clk_out line that the benches load the buffer with
set_load 0.05 [get_ports clk_out]

# The Gray count comes from the macro's divider, asynchronous to ref_clk. The zero
# input delay at the macro's pins only gives the bound a clock to start from. The
# bits must reach the first synchroniser stage within 2 ns of each other, well
# inside a divided cycle, so a capture is never more than one count off.
set gray_pins [get_pins -of_objects $core -filter "name =~ gray*"]
set_input_delay -clock ref_clk 0.0 $gray_pins
set_max_delay 2.0 -ignore_clock_latency -through $gray_pins
set_false_path -hold -through $gray_pins

# codes to the macro, bounded as in the logic's own flow: 4 ns of wire and buffering
# before the next reference edge, and the three release signals within 3 ns of it
set release_pins [get_pins -of_objects $core -filter "name =~ div_reset || name =~ hold_n || name =~ pump_enable"]
set core_codes [get_pins -of_objects $core -filter "name =~ fast_settle || name =~ osc_enable || name =~ preset* || name =~ band* || name =~ ratio* || name =~ alpha* || name =~ icode*"]
set_output_delay -clock ref_clk -max 4.0 $core_codes
set_output_delay -clock ref_clk -min 0.0 $core_codes
set_output_delay -clock ref_clk 0.0 $release_pins
set_max_delay 3.0 -from [get_clocks ref_clk] -through $release_pins

# register interface
set host_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set host_outputs [get_ports {reg_read_data[*] locked lost_lock calibration_failure refused_write state[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [concat $host_inputs [get_ports rst_n]]
set_load 0.01 $host_outputs
set_max_transition 1.5 [current_design]

# The host launches and captures on the rising reference edge and takes a third of
# the period for its clock to output or its setup and the wire.
set host_share [expr {$period / 3.0}]
set_input_delay -clock ref_clk -max $host_share $host_inputs
set_input_delay -clock ref_clk -min 0.5 $host_inputs
set_output_delay -clock ref_clk -max $host_share $host_outputs
set_output_delay -clock ref_clk -min 0.0 $host_outputs

# rst_n asserts at once and is released through the two-stage reset synchroniser,
# so only its wire to the first stage is bounded and removal is not checked
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
