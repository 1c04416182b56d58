A Gray change held in the synchroniser's aperture sets lost-lock
================================================================

The logic bench case gray_change_in_aperture locks at N = 16 at tt, then
delays the Gray count in the testbench by the mean distance of its changes
from the next reference edge, so that with 0.1 ns of divided-clock jitter
they land at that edge, inside the synchroniser model's 0.25 ns aperture.
Lost-lock was set 6 cycles later, and 311 of the next 1998 captures were
ambiguous (1593 of 1998 with the earlier +-1 band, which set lost-lock as
well).

Cause: an ambiguous capture that returns the old value defers one count to
the next cycle, which takes the sum from its rest at +1 to +2. A removed
divided edge does the same until the loop makes it up a few cycles later,
and the lock detector must flag that. With every change in the aperture the
deferrals come in runs of random length, so no band or run length on the
count can pass the one and catch the other.

Why it stays: in lock the counter advances the Gray count on fb's falling
edge, which lies 10.7 to 13.3 ns from the reference edge at every ratio
(13.0 ns measured in synchroniser_near_edge), so the change never reaches
the aperture there. Out of lock the changes sweep through it, and the band
search and acquisition take the ambiguous captures (6 in the cold lock of
synchroniser_near_edge) with the right band and no flag. The case stays in
the bench as a listed miss: cocotb expects it to fail, and the bench prints
it and fails if it ever passes.
