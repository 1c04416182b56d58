Resistor across the core diode gave a second operating point
============================================================

The first attempt at a complementary share put a resistor from the gate of
the unit device (mn1) to vss, so that the left branch carried vgs/r on top
of the constant-gm current. A scratch deck of the core alone, run by hand at
tt with a temperature sweep from -40 to 125 C, showed the start-up node at
1.2 to 1.5 V at the operating point, so the start-up device was still
injecting. With a 400 um resistor the output was 5.9 uA instead of about
20 uA.

Cause: with the resistor in place the loop also closes with mn1 nearly off,
where the current is the vgs of mn2 over the resistor less rs. That state is
stable and the start-up circuit does not leave it.

Fix: the complementary share has its own branch (mnsa, mpa, mpb, r2) whose
bias comes from the running core, so it has no state of its own. The core is
a plain constant-gm loop again, and the start-up node sits at 0 V in every
corner of the bias bench.
