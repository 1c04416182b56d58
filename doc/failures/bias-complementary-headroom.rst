Complementary branch ran out of headroom at ss cold
===================================================

The first pmos version of the complementary branch ran 37 uA into a regular
nfet diode. A scratch deck run by hand at ss with high resistors, 1.71 V
and -40 C showed ctat_drain at 4 mV and the share at 36.9 uA, below the
40.3 uA of the same circuit at tt with high resistors. The share was meant
to rise at ss.

Cause: mpb had only 0.18 V between ctat_gate (1.17 V) and the diode
(0.99 V), so it sat in deep triode with its gate at vss and the loop lost
control of the vsg of mpa.

Fix: the branch runs at about 10 uA (r2 of 55 kohm), the diode is an
nfet_01v8_lvt (mnc) and mpb is 16 um wide. The same hand sweep now gives
a complementary share of 14.0 uA at ss against 12.4 uA at tt, both with
high resistors at -40 C.
