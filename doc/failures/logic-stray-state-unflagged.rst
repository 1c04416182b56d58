A counter upset into a stray state went unflagged
=================================================

The logic bench case counter_stray_state sets the counter model of a loop
locked at N = 16 at tt into a stray state. With the lock detector's band of
+-1 about a sum resting at +1, none of the eight stray states at ratio 4 nor
the ten at ratio 2 set lost-lock, so the case could not show that the logic
restarts the counter. From (q0..q3) = 1011 at ratio 4 fb gives two short
pulses before it returns to its cycle half a divided period late, and the
loop pulled back with no flag.

Cause: the self-correcting counter returns within eight clocks and adds at
most two divided edges. The band let the sum fall to -1, two counts below
its rest, so every such upset stayed inside it.

Fix: once armed (in lock, or resuming from standby after lock) the sum must
hold at exactly +1, and any divided edge gained or lost is a slip
(rtl/pll_lock_detector.sv). Acquisition keeps the +-1 band, in which the
count only restarts. With the change five of the eighteen stray states set
lost-lock (0010, 1001, 0101 and 1011 at ratio 4 and 0010 at ratio 2, bits
q0 to q3). The others shift the divided phase without changing the
count, and the loop pulls back within a few cycles. The case now uses 1011
at ratio 4 and checks lost-lock, the div_reset pulse after it and the
relock.
