* behavioural stand-in for closing the loop before the transistor blocks exist; bench only
.subckt pll_prescaler clk reset out vdd vss
ain [clk reset] [clock clear] input
.model input adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1e-12 fall_delay = 1e-12)
ahigh [high_analog] [one] input_high
vhigh high_analog vss dc 1.8
.model input_high adc_bridge(in_low = 0.9 in_high = 0.9)
aflop one clock zero clear half halfb toggle
.model toggle d_tff(clk_delay = 50e-12 set_delay = 50e-12 reset_delay = 50e-12)
vlow low_analog vss dc 0
alow [low_analog] [zero] input_high
aout [half] [out] rail
.model rail dac_bridge(out_low = 0 out_high = 1.8 t_rise = 40p t_fall = 40p)
.ends pll_prescaler
