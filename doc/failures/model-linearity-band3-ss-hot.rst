Kinc/Kavg under 0.85 in band 3 at ss_hot
========================================

The architecture keeps Kinc/Kavg within 0.85 to 1.15 over every band's
window, because the loop's crossover follows alpha Kinc/Kavg. The tuning
table of band 3 at ss_hot (bench model, ``signoff sim signoff/pll.toml model
--corner ss_hot``, schematic) gives 0.836 at the bottom of the window and
0.863 at the top. At the operating points that serve a ratio there, it is
0.842 (N = 12), 0.849 (N = 14) and 0.857 (N = 16).

Cause: the oscillator's frequency bends at low input current, and band 3
bends most at every corner (0.865 at the bottom of its window at tt). At
ss_hot the window's bottom current is also the lowest (0.33 mA). What
inside the oscillator sets the bend was not analysed here.

Stays. The sampled loop uses the measured incremental gain, so the low
ratio shows up directly in the bandwidth, and the least bandwidth at ss_hot
is still 1.86 MHz against the 1 MHz row. The alpha rule is applied to the
measured values, which allows 5/16 at N = 16 only because the lowest
alpha Kinc/Kavg there (0.857 times 5/16, 0.268) and the highest (0.294 at
ff_cold) both stay under 0.30.
