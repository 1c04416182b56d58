Tuning bench too short at ss and -40 C
======================================

The first version of the tuning bench stopped each transient at 110 ns in
band 0 down to 60 ns in band 3. Run at ss_hot with the temperature at
-40 C (signoff sim with the scratch configuration, bench tuning,
--corner ss_hot --at temp=-40), the measure of the ninth rising crossing
found nothing in band 1 at vctrl = 0.5 V and the run was void.

Cause: band 1 runs at 138 MHz there, so nine periods after the 30 ns
settling time need about 95 ns.

Fix: the stop times are 125, 110, 90 and 75 ns for bands 0 to 3, which
leaves nine periods at the lowest frequency of each band. The time steps
were set at the same time for 50 points a cycle at the top of each band at
ff and 125 C. The bench takes 18 to 28 s a corner.
