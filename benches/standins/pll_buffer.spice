* behavioural stand-in for closing the loop before the transistor blocks exist; bench only
.subckt pll_buffer inp inn enable iref out vdd vss
riref vdd iref 20k
bdifference difference vss v = v(inp) - v(inn)
ain [difference enable] [sign on] slicer
.model slicer adc_bridge(in_low = 0 in_high = 0 rise_delay = 1e-12 fall_delay = 1e-12)
agate [sign on] gated gate
.model gate d_and(rise_delay = 20e-12 fall_delay = 20e-12)
aout [gated] [out] rail
.model rail dac_bridge(out_low = 0 out_high = 1.8 t_rise = 40p t_fall = 40p)
.ends pll_buffer
