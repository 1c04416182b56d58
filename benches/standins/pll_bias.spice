* behavioural stand-in for closing the loop before the transistor blocks exist; bench only
.subckt pll_bias iref_osc iref_pump iref_buf vpreset_low vpreset_mid vpreset_high vdd vss
iosc iref_osc vss dc 25u
ipump iref_pump vss dc 10u
ibuf iref_buf vss dc 50u

* preset levels behind 1 kohm
vlow low vss dc 0.5
vmid mid vss dc 0.85
vhigh high vss dc 1.2
rlow low vpreset_low 1k
rmid mid vpreset_mid 1k
rhigh high vpreset_high 1k
.ends pll_bias
