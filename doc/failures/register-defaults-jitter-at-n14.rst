Jitter over 15 ps at N = 14 at ss_hot
=====================================

Once the model bench estimated the jitter at every ratio (``signoff sim
signoff/pll.toml model --corner tt,ss_hot,ff_cold`` at commit 0978696),
N = 14 at ss_hot gave 15.26 ps from 10 kHz to 15 MHz, over the 15 ps that
the specification states at 600 MHz. The jitter row reads N = 16 alone, so
no row failed, but a serial-link transmitter runs at every ratio.

Cause: registers.choose widened alpha to 5/16 at N = 16 only and kept
4/16 elsewhere to hold the reference spur down. At ss_hot the band search
keeps band 3 for N = 14, low in its window (vctrl 0.82 V), where the
oscillator is noisiest for its frequency, and alpha 4/16 with icode 2 gave
the narrowest loop of any ratio (1.83 MHz), so the least of the
oscillator's noise was suppressed. The load gate alone gave 11.98 ps.

Fix: alpha is the largest that leaves a pair at every ratio. N = 10 moved
to 5/16 with icode 2 and N = 14 to 5/16 with icode 3 (2.32 to 2.76 MHz,
64.1 degrees); N = 8 and 12 have no pair at 5/16 within the bounds. The
noise estimate rerun at N = 14 at ss_hot alone, on the same bench's
parameters, gave 13.27 ps with the new pair. The spur that grows with alpha
is held by the ratio bench's rows at every ratio.
