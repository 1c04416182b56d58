Band 3 short of 600 MHz at fs_cold between the measured taps
============================================================

Bench model at fs_cold (``signoff sim signoff/pll.toml model --corner
fs_cold`` at ab9fc65, extracted pll_oscillator, schematic of every other
cell) failed in characterisation. The standby exit deck found no control
voltage for 600 MHz in its window and exited with an error, so no row was
measured.

The tuning curve deck of the same run read the preset taps of its bias at
0.475, 0.807 and 1.140 V (vdd 1.71 V), and band 3 ran from 295.1 MHz at the
low tap to 574.0 MHz at the high tap. No band reaches 600 MHz there, so the
model would also find no band that serves N = 16 and the band search would
end in a calibration failure at that ratio.

Cause: fs is the slow corner of this oscillator, because the capacitor
swing follows the turn-on voltage of the pair, whose NMOS is slow there
(Range lost at the skewed corners). The ladder that sets the window divides
vdd, so at 1.71 V the high tap sat 60 mV under the 1.2 V that the range
rows used to judge.

Fix: not in the model. The ladder was re-proportioned so that its top tap
is 1.2 V at 1.71 V, and the oscillator's reference now follows the pair's
threshold (Range lost at the skewed corners). The tuning bench at e0177d9
gives band 3 up to 755.0 MHz at fs_cold at the 1.200 V tap, and bench model
at 49af5cb, run at all five corners, met every row at fs_cold
(Register defaults outside the rows at sf_hot).
