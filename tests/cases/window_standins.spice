* behavioural stand-ins for the tests of the tuning and duty decks (tests/test_window_decks.py)
* The oscillator runs at f = osc_mhz_per_ma x iin x 1.22^band x (1 + osc_supply_per_v (vdd - 1.8)), and
* the transconductor gives 1 mA per volt of vctrl from its own supply, so the supply gain at a lock point
* is 600 MHz times osc_supply_per_v.

.subckt pll_bias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss
rlow vss vpreset_low 1k
rmid vpreset_low vpreset_mid 1k
rhigh vpreset_mid vpreset_high 1k
rtop vpreset_high vdd 1k
rosc iref_osc vdd 10k
rpump iref_pump vdd 10k
rbuf iref_buf vdd 10k
.ends pll_bias

.subckt pll_transconductor vctrl iref fast_settle enable iosc itrack vdd vss
bosc vdd iosc i = 1e-3 * max(v(vctrl), 0)
rtrack itrack vss 10k
.ends pll_transconductor

.subckt pll_oscillator iin band1 band0 enable outp outn vdd vss
vsense iin input dc 0
rinput input vss 300
bomega omega vss v = 2 * pi * osc_mhz_per_ma * 1e9 * max(i(vsense), 0)
+ * pow(1.22, (v(band1) > 0.9 ? 2 : 0) + (v(band0) > 0.9 ? 1 : 0))
+ * (1 + osc_supply_per_v * (v(vdd) - 1.8)) * 1e-9
bx vss x i = 1e-12 * (-1e9 * v(omega) * v(y) + 2e8 * (1 - v(x)*v(x) - v(y)*v(y)) * v(x))
by vss y i = 1e-12 * (1e9 * v(omega) * v(x) + 2e8 * (1 - v(x)*v(x) - v(y)*v(y)) * v(y))
cx x vss 1p
cy y vss 1p
.ic v(x)=1 v(y)=0
boutp drive_p vss v = v(vdd) - 0.25 + 0.25 * tanh(20 * v(x))
boutn drive_n vss v = v(vdd) - 0.25 - 0.25 * tanh(20 * v(x))
routp drive_p outp 100
routn drive_n outn 100
coutp outp vss 10f
coutn outn vss 10f
.ends pll_oscillator

.subckt pll_buffer inp inn enable iref out vdd vss
bout out vss v = v(vdd) * (0.5 + 0.5 * tanh(50 * (v(inp) - v(inn))))
.ends pll_buffer

.subckt pll_prescaler clk reset out vdd vss
rout out vss 10k
.ends pll_prescaler
