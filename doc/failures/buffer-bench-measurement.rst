Buffer bench figures moved by 0.5 % from run to run
===================================================

The buffer bench behind the real oscillator first trimmed the oscillator
current at 50 time steps a cycle and then measured one output period at
100 steps a cycle. At tt it reported 586 MHz after trimming to 600 MHz,
and the oscillator's own differential duty cycle read 49.66, 50.44 and
49.93 % in three runs that differed only in the width of xpull.

Cause: with the coarser step the oscillator ran 1.7 % faster than with the
finer one, and at either step its period moved by about 1.4 % from cycle
to cycle (1686 to 1709 ps at tt), so a single cycle is not a measurement.

Fix: the trim runs at the same time step as the measurement, and the bench
finds the interpolated crossings of both the drain difference and the
output over about eleven whole cycles. The input duty cycle now reads
50.00 +-0.02 % at every corner and band, and the frequency lands within
0.3 % of the target except at ss_hot, where three trim steps leave it at
605 MHz.
