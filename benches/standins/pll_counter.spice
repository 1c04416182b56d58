* behavioural stand-in for closing the loop before the transistor blocks exist; bench only
* divides by 8 whatever the ratio, as a four-stage twisted ring, and holds gray at 000
.subckt pll_counter clk ratio2 ratio1 ratio0 reset fb gray2 gray1 gray0 vdd vss
ain [clk reset] [clock clear] input
.model input adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1e-12 fall_delay = 1e-12)
vlow low_analog vss dc 0
alow [low_analog] [zero] input

astage1 q4b clock zero clear q1 q1b flop
astage2 q1 clock zero clear q2 q2b flop
astage3 q2 clock zero clear q3 q3b flop
astage4 q3 clock zero clear q4 q4b flop
.model flop d_dff(clk_delay = 50e-12 set_delay = 50e-12 reset_delay = 50e-12)

aout [q4 zero zero zero] [fb gray2 gray1 gray0] rail
.model rail dac_bridge(out_low = 0 out_high = 1.8 t_rise = 40p t_fall = 40p)
.ends pll_counter
