* behavioural stand-in for closing the loop before the transistor blocks exist; bench only
.subckt pll_transconductor vctrl iref fast_settle enable iosc itrack vdd vss
riref vdd iref 20k
bosc vdd iosc i = (v(enable) > 0.9 ? 1 : 0) * max(0.45m + 0.514m*(v(vctrl) - 0.5), 0)
btrack vdd itrack i = (v(enable) > 0.9 ? 1 : 0) * max(0.45m + 0.514m*(v(vctrl) - 0.5), 0) / 8
.ends pll_transconductor
