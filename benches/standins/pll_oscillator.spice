* behavioural stand-in for closing the loop before the transistor blocks exist; bench only
* f = 548.5 MHz/mA x 1.22^band, so band 3 gives 600 MHz at 0.602 mA
* a quadrature pair of integrators with amplitude control, so short current pulses are integrated exactly
.subckt pll_oscillator iin band1 band0 enable outp outn vdd vss
vsense iin input dc 0
rinput input knee 300
vknee knee vss dc 0.55

bomega omega vss v = (v(enable) > 0.9 ? 1 : 0) * 2 * pi * 548.5e9 * max(i(vsense), 0)
+ * pow(1.22, (v(band1) > 0.9 ? 2 : 0) + (v(band0) > 0.9 ? 1 : 0)) * 1e-9
bx vss x i = 1e-12 * (-1e9 * v(omega) * v(y) + 2e8 * (1 - v(x)*v(x) - v(y)*v(y)) * v(x))
by vss y i = 1e-12 * (1e9 * v(omega) * v(x) + 2e8 * (1 - v(x)*v(x) - v(y)*v(y)) * v(y))
cx x vss 1p
cy y vss 1p
.ic v(x)=1 v(y)=0

boutp outp vss v = v(vdd) - 0.25 + 0.25 * tanh(20 * v(x))
boutn outn vss v = v(vdd) - 0.25 - 0.25 * tanh(20 * v(x))
.ends pll_oscillator
