The counter's release was not timed
===================================

div_reset, hold_n and pump_enable were constrained like every other code
to pll_core, by an output delay of 4 ns before the next reference edge, so
the flow would have accepted them up to about 22 ns after the edge. The
fall of div_reset moves the first divided edge one for one, and the pumps'
start moves the first comparison, while the standby exit deck and the loop
model took all codes 0.3 ns after their edge. Timed from the reference edge
at ref_clk with the clock tree, the routed design at 3a68599 had them at
2.44 to 2.46 ns at the slow corner (5 % derate), with nothing to hold them
there.

Fix: flow/pll_control.sdc bounds the three ports with set_max_delay of 3 ns
from ref_clk, clock latency included, and flow/derated_timing.tcl prints
each one's routed delay at both corners. The flow bench gives them as
figures (release_delay_slow_ns 2.495 and release_delay_fast_ns 0.867 at
064b29d, with the 5 % derate), and the bound's slack joins the setup slack
row (0.305 ns at the slow corner). The standby exit deck and the per-cycle
loop model now take every code 2.495 ns after its edge, the slow corner's
delay.
