Integral switch timing at the window ends
=========================================

Once the integral_pump bench drove the pump from the detector with equal
pulses every reference period, the net charge a cycle at icode 3 came out at
-0.18 fC with vctrl at 0.5 V and +0.03 fC at 1.2 V (tt). At icode 0 it was
-0.06 to -0.09 fC, which is 32 to 45 ps of static offset from this pump
alone. ss_hot and ff_cold gave up to -0.19 fC at icode 3 and -0.13 fC at
icode 0.

Cause: two effects add. The up switch is a pmos whose threshold sits at
vctrl less its Vt, so at 0.5 V it turns off early in the upb edge and its
dummy turns on late in the up edge. The source current that flows in that gap
ends up in the dummy, and the up pulse comes out short by part of an edge
time. At 1.2 V the nmos down switch does the same. The edges were slow,
because the detector's output stages also drive the proportional switches.
Second, the single-stage dummy follower sat +7 to -19 mV off the pump node
across the window, and a scratch deck that added a series offset to it found
15 aC a pulse per millivolt.

Tried and dropped: transmission gates in place of the single switches (the
channel charges of both switches then land on vctrl with the same sign,
-0.35 fC at 1.2 V and icode 0), wider switches in either polarity, half-size
compensating devices on the pump node, and transmission gates as dummies only
(over 1 fC at icode 3).

Fix: every switch gate has its own minimum inverter inside the pump, so the
gate edges are fast whatever the detector drives. The inverter pmos is four
times its nmos, which evens the up and down widths at mid window. The dummy
follower has a second stage, a common-source nmos with a pmos load copied
from the pump current and a Miller capacitor, and holds dummy within 1 mV of
the pump node. The bench then gives -0.04 to +0.02 fC at icode 3 and -0.04 to
-0.03 fC at icode 0 over the window at tt, and at most -0.13 fC (icode 3) and
-0.07 fC (icode 0) at ss_hot, at 0.5 V (integral_pump bench, signoff sim).
At icode 0 the offset is still 19 to 38 ps at the window ends, above the 15 ps
share of the budget. The pump bench measures the offset that the loop sees
at the register defaults.
