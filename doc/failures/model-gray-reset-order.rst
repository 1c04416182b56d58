Gray history out of time order at sf_hot
========================================

The model bench at sf_hot (``signoff sim signoff/pll.toml model --corner
tt,ss_hot,ff_cold,fs_cold,sf_hot`` at 63db7cb, the run that wrote the
corner sets) ended without figures: cases cold_lock_time_0 and
relock_time_0 of its RTL run stopped on "Gray changes are out of time
order" in the synchroniser model at N = 8.

Cause: the per-cycle loop enters a Gray change 0.2 ns after the divided
clock's fall, the Gray register's clock-to-output delay. When the
sequencer's div_reset arrived inside those 0.2 ns, the loop entered the
reset's change at the reset's time, before the pending one, and left the
pending one in the history. The routed release delay of 2.495 ns moved
the codes so that at sf_hot, where the divided clock runs fastest, a fall
landed there.

Fix: div_reset clears the Gray register at once and drops a change that
is still pending, as the register's asynchronous reset does. A test
(tests/test_cycle_loop.py) places a divided fall just before the reset.
