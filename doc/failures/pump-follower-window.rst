Integral dummy offset across the window
=======================================

A transient of the integral pump with 200 ps up and down pulses together,
vctrl held by a source, gave a net charge per cycle of -0.10 fC at
vctrl = 0.5 V and +0.43 fC at 1.2 V (tt, hand run). At 8.2 uA that is -12
to +52 ps of static phase error from this pump alone.

Cause: the single-stage follower that holds the dummy node has its input
pair drains at different voltages, which differ more as the common mode
moves across the window. Its offset went from +8 mV at 0.5 V to -33 mV at
1.2 V, and the switched nodes shared that offset with vctrl at every turn-on.

Fix: the input pair is 20/2 um instead of 20/0.5 um. The offset is then +5
to -13 mV and the same transient gives -9 to +26 ps over the window at tt,
ss_hot and ff_cold.
