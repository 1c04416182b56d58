Buffer standby current at the fast and hot crossing
===================================================

In the first cut, standby parked pbias at vdd with a PMOS pull-up and left
the tail diode to discharge on its own. The buffer bench at ff_cold with
``--at temp=125 --at vdd=1.71`` printed a standby current of 5.8 uA, against
10 nA at tt. The standby operating point showed the tail diode gate at
0.50 V.

Cause: xcopy is a pfet_01v8_lvt, which still conducts about 1 uA at zero
vsg at 125 C on the fast corner. That current held the tail diode on, and
the tail copied it four times into the input pair and loads.

A first fix put an NMOS switch in series between xcopy and the tail diode.
Its source sits at the tail diode gate, about 0.9 V, so body effect left
it 0.7 V of drop at 50 uA. xcopy went into triode and the tail lost most of
its current. The duty cycle fell to 48.2 % at tt, 44.2 % at ss_hot and
32.3 % at ss_hot with ``--at temp=-40``.

Fix: the pull-up on pbias was removed and a 16 um NMOS switch was placed
in the source of the tail, where it has the full supply as gate drive and
drops under 10 mV. xcopy now leaks only into the tail diode. The standby
current is 5 nA at tt, 0.11 uA at ss_hot, 3 nA at ff_cold and 3.1 uA at
the fast and hot crossing, where the leakage of every off PMOS in the
buffer (126 nA per um of width at that crossing) accounts for it.
