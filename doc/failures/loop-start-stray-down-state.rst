Loop bench start with the detector in a stray down state
========================================================

After the self-correcting counter was merged, the loop bench at tt and
ss_hot (``signoff sim signoff/pll.toml loop --corner tt,ss_hot,ff_cold``,
transistors, schematic) stopped with "no feedback edge near the reference
edge" at the third reference edge. The divided clock ran at 447 MHz in its
first period against 606 MHz in the tuning run at the same vctrl, and vctrl
fell from the start.

Cause: the bench drove pump_enable high from time zero. The divided clock
is high through the divider reset, and the detector's operating point at
time zero had dn high, so both pumps pulled down for the 46 ns before the
first reference edge. That edge then cleared dn just before the first
divided edge, which set dn again for a whole period: the detector counted
the divided clock a cycle early, and the loop slipped. Waveforms of up, dn,
vctrl and iin from a 240 ns copy of the tt deck, run by hand, showed it.
The same start explains the unexplained jump of the first phase error in
Start transient not settled before the step at ss_hot.

Fix: the bench holds pump_enable low, which holds the detector in reset
and both pumps off, until a quarter of a reference period before the first
divided edge, as the sequencer releases the pumps aligned on standby exit.
The tuning runs already held it low. The same 240 ns copy with the pumps
released at 38 ns started with -0.79 ns and pulled in.
