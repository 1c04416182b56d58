Oscillator switching in the charge measurement
==============================================

With pll_oscillator itself as the load (band 3, fed iosc from the bench),
the proportional_pump bench gave a charge mismatch of -8.3 % at tt and
-41 % at ff_cold, while the dc source and sink currents matched within
1 %.

Cause: the running oscillator kicks its input node at its own frequency,
and the current through the pump-side capacitance on out does not average
out over a 25 ns window. The error has nothing to do with the pulses.

Fix: the bench copies the input mirror of pll_oscillator (the 20/0.5 um
diode and 140 um of mirror gates) with the sink drains held at dc. This
keeps the node voltage of the real oscillator (0.97 V at tt, 1.01 V at
ss_hot with iosc = 0.63 mA) without its switching.
