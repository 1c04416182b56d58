Integral switch mismatch at ss_hot
==================================

With ten mismatch samples the pump bench at ss_hot (signoff sim, pump,
--samples 10) found the zero of the integral pump's net charge between 2 and
151 ps from the reference, a sigma of 69 ps against 22 ps at tt and 15 ps at
ff_cold. In the worst sample the proportional pump then left 24 fC a cycle
and the spur came to -34.0 dBc, over the specification's -35 dBc.

Cause: at ss_hot the steering switches (pmos lvt 1/0.35 and nmos 0.5/0.15 um)
had so little gate drive that the switched nodes sat 117 mV above and 199 mV
below dummy with 7.5 uA flowing. A mismatch between a switch and its dummy
changes that drop between the two states, and the switched node carries the
difference times its capacitance into vctrl at every pulse. An operating
point of the worst sample showed the nodes 131 and 177 mV off dummy.

Fix: the switches are pmos lvt 2/0.35 um and nmos lvt 1/0.15 um, which cuts
their on-resistance by about four and their mismatch with it. Ten samples at
ss_hot then put the zero within -15 to +33 ps (sigma 14 ps) and the spur at
-45.8 dBc at worst. The larger switches carry more channel charge, which moves
the nominal net charge at vctrl 0.5 V from -0.05 to -0.13 fC at icode 3 and
from -0.04 to -0.10 fC at icode 0 (integral_pump bench, tt). At the lock point
of the pump bench (0.63 to 0.72 V at tt) the zero stays within 32 ps over ten
samples.
