Filter resistor set the fixed current noise
===========================================

The first fixed-current filter was 200 kohm with a 13 pF mos capacitor
(about 60 kHz). A .noise run by hand at tt on the bias and transconductor,
with vctrl at 0 so that iosc is the fixed current alone, gave a relative
noise of 1.3e-15 /Hz at 1 MHz. A two-section variant (200 kohm and 6.5 pF
twice) gave 1.4e-15 /Hz, of which the second resistor alone was
1.15e-15 /Hz.

Cause: far above the corner the resistor noise left on the gate is
4kT/(R w^2 C^2), which falls only as 1/R. The output device (mpfo) turns it
into current through its gm/id squared. The 13 pF capacitor could not be
kept either, because the 25 uA reference would need about 0.7 us just to
slew it during the 1.28 us bias wait.

Fix: one section of 2 Mohm and 5.8 pF (about 12 kHz), and mpfo at
l = 1.5 um so that gm/id is near 3.5. The transconductor bench gives
fixed_noise_1mhz of 2.8e-16 at tt and settle_error_pct under 0.04 % at
every corner and crossing.

The mirror was later lengthened to l = 3 um and the capacitor cut to
4.3 pF, as described in the note Noise of the fixed current at 125 C.
