Loop bench too short at ss_hot
==============================

With 30 reference cycles before the 2 ns step and 42 after it, at a 10 ps
maximum step, the loop bench met every lock row at tt and ff_cold but
failed lock_phase at ss_hot with 94 ps of wander over the last 10 cycles
(signoff sim signoff/pll.toml loop --corner tt,ss_hot,ff_cold,
transistors, schematic). The phase error before the step was still
-227 ps and moving 35 ps a cycle, so the step did not start from a
settled loop either.

Cause: the integral path is slower at ss_hot. In the first five cycles
vctrl fell 0.53 mV for every nanosecond of phase error at ss_hot against
0.67 mV at tt, and 1 % of frequency needs 10.4 mV of vctrl at ss_hot
against 9.2 mV at tt. Both figures are read from the per-cycle files of
the runs. The proportional gain fitted to the step response is about
the same at both corners (0.21).

Fix: 50 cycles before the step and 60 after it. To keep the bench within
its CPU budget the maximum time step went from 10 to 20 ps (see the
closed-loop bench, time step). ss_hot then settles to 20 ps of residual
phase before the step and 12 ps at the end.
