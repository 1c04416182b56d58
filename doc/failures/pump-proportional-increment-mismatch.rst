Proportional pulse mismatch away from mid window
================================================

The proportional_pump bench takes the up and down pulse currents from the
extra charge of a pulse 200 ps longer than the overlap, on each side. At tt
the up/down mismatch so found is 0.1 to 3.6 % at mid window but 4.6 to
13.7 % at vctrl 0.5 V and 3.2 to 7.5 % at 1.2 V, always with up the larger
(signoff sim, proportional_pump, tt). The charge left by coincident edges is
-2.3 to -6.8 fC, 13 to 53 ps of the pulse current beyond what the mismatch
explains. The dc currents of the same pump differ by under 1 %.

Cause: not found. A run with the oscillator outputs clamped gave 3.2 to
11.6 %, so the oscillator's ripple is not the cause. Part of it is charge that
the switched nodes carry between dummy and out when the dummy has moved
during the lone part of a pulse.

Tried: four times the dummy capacitance, which made mid window worse (6.1 %),
and up switches of 11 um in place of 8 um, which left the overlap charge
unchanged (-2.9 fC). Neither was kept.

Not met: the 5 % and 10 ps budgets of the proportional pump. At the register
defaults the pump bench, whose runs repeat every reference cycle, puts the
mismatch at -8 to +2 % and the switch term at -21 to 0 ps over three corners
and ten samples, and the spur stays under -45 dBc.
