Pump deck's oscillator dwell too short at N = 8
===============================================

The pump deck at N = 8 (band 1, alpha code 1, icode 3, run by hand at tt
with the ratio bench's variant and the sign-off header and netlist) stopped
with "measure cycle_stop when(when) : out of interval".

Cause: the oscillator runs hold vctrl at each of four steps for 18 ns and
read five periods after 5 ns of settling. That suits 600 MHz, but band 1
starts at 199 MHz at the bottom of the window, where five periods take
25 ns.

Fix: the dwell is 18 ns times (16/N) squared (72 ns at N = 8), so that five
periods down to 75 MHz fit at N = 8 and the deck is unchanged at N = 16.
The variant at N = 8 then ran to the end, and in the ratio bench at tt it
gave a static phase error of 3.09 ps and a spur of -56.4 dBc. The pump bench at tt printed the same
figures in all ten mismatch samples as before the change.
