Input mirror flicker above the noise budget
===========================================

A .noise run at tt of the input diode and one sink, at 0.6 mA into the
diode, gave a relative current noise at 1 MHz of 1.0e-14 /Hz for the
first cut (diode w=40 l=0.5, sink w=120 l=0.5). Because the sink current
sets the frequency directly, this alone gives about -87 dBc/Hz at 1 MHz
from 600 MHz, against an oscillator budget of -96 dBc/Hz.

Cause: flicker noise of the mirror. At a fixed current its relative value
falls roughly as the square of the channel length, nearly independent of
the width.

Fix, in part: the mirror devices are l=1 (diode w=60, sinks w=180), which
gives 3.8e-15 /Hz, or about -92 dBc/Hz from the mirror alone. l=1.5 would
give 1.9e-15 /Hz, but the sink saturation voltage then slows the ramp at
ss_hot (Kinc/Kavg of 0.71 at the top of band 3), so it was not taken. The
budget is not met by the mirror alone. The estimate of the whole
oscillator later put this mirror and the load-gate branch at the top of the
jitter budget, and every device of the mirror is now at l = 2, as described
in the note Noise of the input and load-gate mirrors.
