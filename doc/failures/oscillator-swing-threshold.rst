Swing set by the pair threshold, not by the loads
=================================================

The first cut had loads of w=56 l=0.15 at r = 2.33 and a pair of w=40.
It was designed for a swing set by channel-length modulation of the
loads, with the cross-coupled devices kept in saturation. A scratch deck
of the oscillator alone on an ideal input current gave, in band 3 from
0.45 to 0.81 mA, 398 to 813 MHz at tt, 578 to 820 MHz at ss_hot and 384 to
840 MHz at ff_cold. Kinc/Kavg at ss_hot fell to 0.46 at the top of the
window, and a 1 % step of one load moved the frequency by 1.9 %.

Cause: in that regime the capacitor swing is the drain swing less the
overdrive of the conducting device, a small difference of two large terms
that move apart with process and temperature. At ss_hot the drains fell
far enough that the off-side source had to go down to 0.27 V, where the
sink leaves saturation, so the ramp slowed at high current. Once the drain
swing is larger than a threshold, the conducting device is in triode and
the capacitor swing becomes the turn-on gate voltage of the other device
less the drop across the conducting one. The load current then hardly
matters.

Fix: the design works in the triode regime on purpose. The loads are
w=96 at r = 2, which holds the drains low enough for triode but high
enough for the sinks at ss_hot, and the pair is w=100 so that its drop is
small. The sinks are w=180 to lower their saturation voltage. The same
deck now gives a frequency spread between tt, ss_hot and ff_cold of under
20 % at a given current, Kinc/Kavg of 0.87 to 0.96 at tt and a swing gain
of 0.58. The price is a strong temperature coefficient, described in the
note on the range at the crossings.
