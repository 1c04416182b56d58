Noise of the fixed current at 125 C
===================================

With the falling iref_osc the fixed current drops to about 0.21 mA at ff
and 125 C. The transconductor bench (run by hand with the sign-off header)
then gave fixed_noise_1mhz of 7.1e-16 at ff and 125 C with mpfo still at
l = 1.5 um, and iosc_noise_1mhz of 7.8e-16 at ss_hot once the
transconductance had been raised. Both are over the 5e-16 /Hz that every
current into the oscillator is allowed at 1 MHz.

Cause: a .noise run of the same deck at ff and 125 C put 80 % of the
fixed-current noise in the channel thermal noise of mpfo. Its relative
noise goes as gm/I², so it grows as the current falls. At mid window the
pmos mirror of the degenerated stage (l = 0.5 um, ratio 2) gave 85 % of
the device noise in iosc, with the diode counted twice through the ratio.

Fix: mpref, mpfo and mpft are at l = 3 um, which holds gm/Id of mpfo near
3, and the filter capacitor is cut to 4.3 pF because the longer mirror
gates add about 2 pF. The corner stays at 11 to 15 kHz at the three
corners. The stage mirror is 1:1 at w = 80, l = 1.5 um, with the
degeneration halved. The bench now gives fixed_noise_1mhz of at most
3.7e-16 (ff and 125 C) and iosc_noise_1mhz of at most 3.7e-16 (ss_hot)
over the five runs.
