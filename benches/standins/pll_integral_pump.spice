* behavioural stand-in for closing the loop before the transistor blocks exist; bench only
* preset is not modelled
.subckt pll_integral_pump up upb dn dnb iref icode2 icode1 icode0 enable hold_n preset1 preset0
+ vpreset_low vpreset_mid vpreset_high vctrl vdd vss
riref vdd iref 50k
bpump vdd vctrl i = (v(enable) > 0.9 ? 1 : 0) * (v(hold_n) > 0.9 ? 1 : 0)
+ * 2u * (1 + (v(icode2) > 0.9 ? 4 : 0) + (v(icode1) > 0.9 ? 2 : 0) + (v(icode0) > 0.9 ? 1 : 0))
+ * (v(up) - v(dn)) / 1.8
ci vctrl vss 10p
.ends pll_integral_pump
