Even ratios have stray cycles in the counter
============================================

pll_counter divides by M = 4 + ratio with a four-stage shift register
whose input is the inverted OR of one tap, or of two taps at odd ratios.
A behavioural model of that register (a Python script in a scratch
folder, not in the project) was stepped from all 16 states at each ratio.
Ratios 0, 1 and 3 return to the wanted cycle from every state. Ratio 2
does not from 4 states and ratio 4 does not from 8 states (q0 to q3 =
0100 is one of them at both). From 0100, ratio 2 toggles fb on every
counter clock, and ratio 4 repeats the pattern 11010010, three pulses in
eight cycles. Every state can be reached from 0000 when ratio changes
while the counter runs.

Cause: at even ratios the feedback is a single inverted tap, which makes a
plain Johnson counter, and the unused states of a Johnson counter form
cycles of their own.

Fix: no change to the circuit. A search over one added product term of up
to three literals found none that removes the stray cycles at every ratio.
The smallest fixes found need two added terms, about ten transistors,
which the counter budget does not allow. Reset sets the register to 0000,
which lies on the wanted cycle at every ratio, so ratio may change only
while div_reset is high. The logic must keep to that rule, and no
simulation of the circuit has changed ratio during a run.
