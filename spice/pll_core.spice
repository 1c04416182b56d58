.subckt pll_core ref fast_settle osc_enable pump_enable hold_n preset1 preset0 band1 band0
+ ratio2 ratio1 ratio0 alpha1 alpha0 icode2 icode1 icode0 div_reset clk_out gray2 gray1 gray0
+ vdd vss

xbias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss pll_bias

* control path
xdetector ref fb pump_enable up upb dn dnb vdd vss pll_detector
xproportional up upb dn dnb itrack alpha1 alpha0 pump_enable iin vdd vss pll_proportional_pump
xintegral up upb dn dnb iref_pump icode2 icode1 icode0 pump_enable hold_n preset1 preset0
+ vpreset_low vpreset_mid vpreset_high vctrl vdd vss pll_integral_pump
xtransconductor vctrl iref_osc fast_settle osc_enable iin itrack vdd vss pll_transconductor

* oscillator and output
xoscillator iin band1 band0 osc_enable outp outn vdd vss pll_oscillator
xbuffer outp outn osc_enable iref_buf clk_out vdd vss pll_buffer

* feedback divider
xprescaler clk_out div_reset prescaled vdd vss pll_prescaler
xcounter prescaled ratio2 ratio1 ratio0 div_reset fb gray2 gray1 gray0 vdd vss pll_counter

* wire loads between blocks
cw_up up vss 8f $ detector to both pumps
cw_upb upb vss 8f
cw_dn dn vss 8f
cw_dnb dnb vss 8f
cw_iin iin vss 15f $ summing node, pumps and transconductor beside the oscillator
cw_itrack itrack vss 10f
cw_vctrl vctrl vss 10f
cw_prescaled prescaled vss 10f
cw_fb fb vss 20f $ counter to detector
cw_iref_osc iref_osc vss 20f $ bias runs across the macro
cw_iref_pump iref_pump vss 20f
cw_iref_buf iref_buf vss 20f
.ends pll_core
