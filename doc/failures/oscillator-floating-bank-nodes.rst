Bank arm nodes pumped above the supply
======================================

With both bank switches open (band 3), a scratch deck of the oscillator
alone on an ideal input current at tt gave Kinc/Kavg of 1.16 at the bottom
of the window and 1.09 at the top, while band 0 gave 0.91 at both ends.
Band 3 also ran about 10 % slower than the bank capacitance predicted.
Probing the arm nodes (b0a, b1a) showed them at 2.0 to 2.6 V, above the
1.8 V supply.

Cause: an arm node between a bank capacitor and an open PMOS switch has
no DC path except the switch junctions to the n-well. When enable rises,
the source nodes step up by about 0.6 V and carry the arm nodes with them.
The junctions then conduct on every cycle and connect the arm capacitors
to the supply for part of the period, which adds a current-dependent
capacitance.

Fix: each arm node is tied to vdd through a res_high_po, far above the
arm reactance at the oscillation frequency. The same deck then gave 0.93
and 0.90 in band 3 and 0.91 in band 0, and band 3 ran at the frequency
that the capacitance predicts. The first value, about 50 kohm, left a
40 ns time constant on the arm nodes that was still settling in the
measurement window, so the resistors are now w=0.35 l=12 (12.9 kohm at
tt).
