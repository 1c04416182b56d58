Charge figures below the solver tolerance
=========================================

The net charge a cycle of the integral pump, measured in a scratch copy of
the integral_pump bench at tt, vctrl 1.2 V and icode 3, read 0.079 fC with
the first pulse 5 ns into the run and 0.057 fC with it half a period in, and
0.051 fC with a finer step. The pulses themselves carry about 1.5 fC each.

Cause: with the default relative tolerance of 1e-3 a node at 1.2 V may be off
by 1.2 mV, and the switched nodes carry some tens of femtofarads, so the
integrated current was only good to a few hundredths of a femtocoulomb.

Fix: the benches that integrate pump charge set reltol to 1e-5 for those runs.
The same case then reads 0.027 to 0.028 fC whatever the start time and step.
Time points every 20 ps through each detector pulse, forced by a bench source
with breakpoints, let the step grow to 1 ns between pulses without losing
accuracy. The figures of the earlier pulsed hand runs of the integral pump,
taken at the default tolerance, carry this error.
