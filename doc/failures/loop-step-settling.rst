Loop bench too short after the mid-run step
===========================================

The first loop bench with a start 1 % off in frequency ran 40 reference
cycles before the 2 ns step and 32 after it (signoff sim signoff/pll.toml
loop --corner tt, transistors, schematic). lock_phase and lock_frequency
failed with 216 ps of wander and 839 ppm over the last 10 cycles, while
lock_residual passed at 137 ps. The bench took 28.3 minutes of CPU, over
its budget.

Cause: the step response overshoots to +486 ps 14 cycles after the step
and is still falling by 20 to 35 ps a cycle 32 cycles after it. The start
transient, by contrast, is within 5 ps of the static offset (+42 ps) after
28 cycles, so 40 cycles before the step were more than it needs. Six
tuning runs of 130 ns took 8 minutes of the CPU time.

Fix: 30 cycles before the step and 42 after it, with the run length
unchanged. The tuning runs stop at 100 ns and search for the start point
only, and the locked control voltage is interpolated from the tuning
points, which takes four runs at tt. The lengths were raised again for
ss_hot (Loop bench too short at ss_hot).
