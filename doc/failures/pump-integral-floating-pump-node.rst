Integral pump's output node floating while the gate is open
===========================================================

The ratio bench at ss_hot (``signoff sim signoff/pll.toml ratios --corner
ss_hot`` at 146c25e, icode 1) stopped at N = 8: clk_out ran at
297.23 MHz over the last six reference cycles, 0.92 % under 300 MHz, and
still falling away. A copy of its lock deck that saved the pump's inner
nodes showed vctrl 10.3 mV lower as pump_enable rose, and 9.4 and 7.3 mV
lower again in the first two comparisons, about 90 fC each, although the
pump's currents at icode 1 are 3.8 uA.

Cause: while the gate to Ci is open (hold_n or enable low) nothing held the
pump node, which sank to 0.02 V. The dummy follower followed it there, so
dummy and the idle source and sink nodes sat near vss. Closing the gate
shared the pump node's charge with Ci, and every down pulse then dumped
the sink node's charge from 0.05 V onto vctrl, until the follower, whose
tail is half the pump current, had slewed dummy back to vctrl. At icode 1
that took longer than the bench's nine cycles. The same start follows
every standby exit.

Fix: the follower's inverting input sits on vctrl instead of on the pump
node, and a minimum transmission gate parks the pump node on dummy while
the gate is open, so pump, dummy and the idle switched nodes stay at
vctrl in hold and with the pumps disabled. In the same copy of the deck
vctrl moved 1.35 mV at pump_enable and the divided clock settled toward a
steady phase error. The integral pump bench at ss_hot gave a mismatch of
1.90 % and the pump bench there a static phase error of 0.4 ps and a spur
of -48.8 dBc.
