Proportional pump events 13 ns apart
====================================

A shorter proportional_pump deck on the clamped oscillator first placed the
coincident, leading and lagging edges 13 ns apart. At tt, mid window and
alpha code 1, the lagging event's charge read -35.05 fC, against -36.50 fC
with the events 30 ns apart, so the mismatch read about 4 points high.

Cause: after a lone 370 ps up pulse the dummy follower rings. The dummy
sits 35 mV under out 1 ns after the pulse, 15 mV over it at 11 ns, and
returns within 3 mV only after about 20 ns, with the source and sink nodes
following it. A pulse that arrives inside that ringing sees its switched
nodes at the wrong voltage.

Fix: the events stay 22 ns apart, as in the earlier deck, and each event's
charge is integrated to 11 ns after its edges. The ringing is a property of
the pump (see the note on the follower's recovery) and was not changed.
