Pump bench stopped on the drawn oscillator at one mismatch sample
=================================================================

In the same first sign-off run with the drawn oscillator, the pump bench
failed at ss_hot mismatch sample 4 with "Timestep too small; time =
5.09e-09, timestep = 1.25e-21: trouble with node vsense_proportional#branch"
in its pump runs, where the oscillator's outputs are clamped through 1 ohm.
The other 29 runs gave values.

A rerun of that sample's deck by hand gave the same error twice and went on
to print 138.6 ps and -34.5 dBc from the aborted runs, so the deck's figures
after such an error are not usable. The same deck with ``option
rshunt=1e12`` failed the same way. With ``method=gear`` for the pump runs it
completed with no error and gave 3.73 ps and -49.04 dBc.

Fix: the pump runs of benches/pump.sp use the gear rule. The oscillator
runs that find the lock point keep the trapezoidal rule.
