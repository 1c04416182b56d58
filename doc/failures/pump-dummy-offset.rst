Charge sharing through the dummy offset
=======================================

With a single-stage follower holding the dummy node, the proportional_pump
bench at tt gave a charge mismatch of -4.2 to -5.6 % at the nominal sizes,
while the dc source and sink currents differed by only -1.8 %. The dummy
sat 14 to 18 mV under out.

Cause: when both switches are off the follower absorbs the difference
between source and sink current, and its output resistance (about
1/gm, 2.5 kohm) turns that into an offset. At turn-on the source and sink
nodes (an estimated 130 fF together, mostly drain and overlap capacitance
of the large mirror devices) move from the dummy level to out, and the charge
C times the offset adds to one pulse and comes off the other.

Fix: the follower has a second stage, a common-source nmos with a pmos
current source and a Miller capacitor with a zero resistor, so the dummy
holds on out to within the input pair offset whatever the mismatch. The
nominal dummy offset is then under 1 mV at every corner.
