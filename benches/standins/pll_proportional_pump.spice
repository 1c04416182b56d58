* behavioural stand-in for closing the loop before the transistor blocks exist; bench only
.subckt pll_proportional_pump up upb dn dnb itrack alpha1 alpha0 enable out vdd vss
vsense itrack diode dc 0
rdiode diode vss 7k
bpump vdd out i = (v(enable) > 0.9 ? 1 : 0) * i(vsense)
+ * (3 + (v(alpha1) > 0.9 ? 2 : 0) + (v(alpha0) > 0.9 ? 1 : 0)) / 2
+ * (v(up) - v(dn)) / 1.8
.ends pll_proportional_pump
