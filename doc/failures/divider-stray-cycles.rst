Even ratios had stray cycles in the counter
===========================================

pll_counter divides by M = 4 + ratio with a four-stage shift register
whose input is the inverted OR of one tap, or of two taps at odd ratios.
A behavioural model of that register was stepped from all 16 states at
each ratio. Ratios 0, 1 and 3 returned to the wanted cycle from every
state. Ratio 2 did not from 4 states and ratio 4 did not from 8 states
(q0 to q3 = 0100 is one of them at both). From 0100, ratio 2 toggled fb on
every counter clock, and ratio 4 repeated the pattern 11010010, three
pulses in eight cycles. Every state can be reached from reset when the
ratio changes while the counter runs, or after an upset.

Cause: at even ratios the feedback is a single inverted tap, which makes a
plain Johnson counter, and the unused states of a Johnson counter form
cycles of their own.

Fix: the feedback gate gained one product term,

  feedback = not (tap or tap_next and (ratio0 or not q0 and q1))

so that a state with q0 low and q1 high, which never occurs on the wanted
cycle where the tap is low, ends the pulse early. Reusing tap_next keeps it
to four MOSFETs (135 in the counter). An exhaustive search over one and
two added product terms of up to three literals (register outputs, their
complements, the ratio bits and the existing tap multiplexer outputs) found
this to be the smallest. model/counter.py holds the same function, and its
tests step all 16 states at every ratio: every state returns within eight
counter clocks. The divider bench starts the circuit from three stray
states whose return paths cross all twelve stray states of the earlier
counter, and its counts match the model's at every corner run (block bench
records, Divider).
