Preset settling from power-up
=============================

The bias bench runs pll_bias with the integral pump and the transconductor on
vctrl from a 100 ns supply ramp. With the middle preset asserted only at the
start of band search (cycle 48), vctrl was 2.6 mV from vpreset_mid at tt,
13.0 mV at ss_hot and 0.15 mV at ff_cold at cycle 56, the first count
(bias bench, signoff sim at each corner). The limit is 10 mV.

Cause: from 0 V the two series pmos of the preset path run in saturation with
only 0.6 to 0.7 V of gate drive at ss_hot, so vctrl slews, and the 1.2 kohm
ladder then sets a time constant of about 40 ns with 11.8 pF on vctrl.

Fix: none in the pump. The sequencer asks for the middle preset two cycles
into the 48-cycle bias wait, and the bench now follows that sequence. vctrl is
then within 0.001 mV of the level at cycle 56 at all three corners. The
reach check moves vctrl from the middle to an end level and then waits eight
cycles, which this bench does not run.
