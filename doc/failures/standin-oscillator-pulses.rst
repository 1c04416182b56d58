Oscillator stand-in ignored the proportional pulses
===================================================

The first behavioural stand-in of pll_oscillator used the XSPICE d_osc
model driven by the input current. In the loop bench with every block as a
stand-in at tt, the loop settled to about +200 ps of phase error and
vctrl kept drifting for 1.5 us, where a per-cycle calculation of the same
loop settles to under 20 ps.

Cause: d_osc reads its control input only at the analog time points, so a
proportional pulse of 100 to 300 ps moved its phase by the wrong amount and
the loop leaned on the integral path alone.

Fix: the stand-in integrates the frequency continuously as a quadrature
pair of integrators with amplitude control. The same bench then follows
the per-cycle calculation within 10 ps over the first 15 cycles and ends
with 31 ps of wander, most of it the digital stand-ins' time-step
quantisation.
