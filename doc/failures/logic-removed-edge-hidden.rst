A removed divided edge did not set lost-lock
============================================

In the first version of the lock detector the sum was released three
cycles after the counter, where the first Gray increment reaches it, and
rested at zero in lock. The logic bench case synchroniser_near_edge then
removed one fb pulse from the loop model at tt, and lost-lock stayed clear.

Cause: the missing pulse took the sum to +1, which is inside the band. The
detector saw a phase error of a whole reference period, and the loop made
up the lost cycle within a few reference cycles, which brought the sum
back to zero.

Fix: counting starts one cycle earlier (LOCK_RELEASE_CYCLES = 2), and the
sum is set to +1 when lock is declared, so it rests at +1 in lock. One
missing edge now takes it to +2, a slip, in the same bench case and in
lost_lock_without_research. An extra divided edge is still recovered
without a flag, and only a third one is caught. Note that the rest value
relies on the counter's first fb fall coming half a divided period after
its release.

A later change holds the sum at exactly +1 once armed, so an extra divided
edge is caught as well (A counter upset into a stray state went unflagged).
