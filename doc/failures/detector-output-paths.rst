Output paths loaded the flip-flop node
======================================

In the first cut the pass gate and the inverter that produce up and upb were
driven straight from the flip-flop node, and two inverters delayed the
reset. A draft of benches/detector.sp gave an overlap of 310 ps at tt.
Without the reset inverters it gave 252 ps at tt but 324 ps at ss_hot, with
a complement skew of 13 to 17 ps. Wider flip-flop devices brought the
overlap to 198, 269 and 153 ps at tt, ss_hot and ff_cold, but the complement
skew grew to 21 ps at ss_hot.

Cause: the flip-flop node drove the output inverter through the pass gate as
well as the first inverter of the other path, so its edges were slow and
the reset loop was long. On a slow edge the pass gate follows the level at
once while the inverter waits for its threshold, and the two paths part by
an amount that changes with the corner.

Fix: an inverter buffers each flip-flop node and both output paths start
from it. The reset delay inverters are gone. The output inverters have a p
to n ratio of 2.5, and the pull-up of the inverter that drives the true
output is widened until both edges match the pass-gate path. The complement
skew is now 6 ps at tt, 8 ps at ss_hot and 5 ps at ff_cold
(benches/detector.sp, signoff sim at each corner).
