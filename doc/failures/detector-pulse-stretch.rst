Detector gain above one near zero phase
=======================================

The first cut that met the overlap at every corner gave a net up width of
19.1 ps at +20 ps and -36.2 ps at -20 ps of phase offset at tt
(benches/detector.sp). That is a slope of 1.38 where a detector should give
1. A scratch deck that stepped the offset from -100 to +100 ps found slopes
of 1.09 to 1.43, highest near zero.

Cause: the difference between the pulse end times of the two channels was
timed at each stage over the same offsets. At the arm nodes it stayed within
0.3 ps, at the flip-flop nodes it moved by 7 ps and at the buffers by
39 ps. The buffer and flip-flop nodes had not settled within a pulse of
about 170 ps, so the channel that fired later, with the shorter pulse, also
ended earlier.

Fix: the flip-flop devices were widened from 1.0 to 2.5 um and the buffers
from 1.5/3 to 4/8 um. The slope between -20 and +20 ps is now 1.08 at tt,
ss_hot and ff_cold. A faster reset edge raises it again, which is one limit
on how short the overlap can be made. The loop model should take a detector
gain of 1.08 near lock.
