* behavioural stand-in for closing the loop before the transistor blocks exist; bench only
.subckt pll_detector ref fb enable up upb dn dnb vdd vss
ain [ref fb enable] [reference feedback on] input
.model input adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1e-12 fall_delay = 1e-12)
vhigh high_analog vss dc 1.8
ahigh [high_analog] [one] input
vlow low_analog vss dc 0
alow [low_analog] [zero] input

aup one reference zero clear upq upqb flop
adn one feedback zero clear dnq dnqb flop
.model flop d_dff(clk_delay = 30e-12 set_delay = 30e-12 reset_delay = 30e-12)
aboth [upq dnq] both reset_gate
.model reset_gate d_and(rise_delay = 150e-12 fall_delay = 30e-12)
aoff on off inverter
.model inverter d_inverter(rise_delay = 1e-12 fall_delay = 1e-12)
aclear [both off] clear clear_gate
.model clear_gate d_or(rise_delay = 1e-12 fall_delay = 1e-12)

aout [upq upqb dnq dnqb] [up upb dn dnb] rail
.model rail dac_bridge(out_low = 0 out_high = 1.8 t_rise = 40p t_fall = 40p)
.ends pll_detector
