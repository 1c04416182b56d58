* The cells of bench ripple_loop
* pll_oscillator, extracted by Magic
.subckt pll_oscillator iin band1 band0 enable outp outn vdd vss
.ends
* pll_bias
.subckt pll_bias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss
.ends
