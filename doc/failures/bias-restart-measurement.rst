Restart figure was set by the time step
=======================================

The first standby_exit run at tt used a 28 ps step (about 50 a cycle). It
reported restart_ns = 318 and iosc_error_pct = -0.63.

Cause: the individual periods scattered by up to 1.2 % around the final
value from the time step alone, so the 1 % test kept failing long after
the restart. iosc was sampled at one instant, and it carries the
oscillator's ripple (0.699 to 0.706 mA within a cycle at that point).

Fix: the bench runs at a 10 ps step (about 140 a cycle), where the period
scatter is under 0.1 %, and iosc is averaged over 20 ns before standby and
107 ns after the enable edge. The same run then gives restart_ns = 3.7 and
iosc_error_pct = -0.008.
