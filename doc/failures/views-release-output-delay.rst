The release bound counted the codes' output delay
=================================================

The first constraint file gave every input pin of pll_core the codes' 4 ns
output delay, div_reset, hold_n and pump_enable included, and then bounded
those three with set_max_delay of 3 ns from ref_clk. OpenSTA takes the output
delay off the bound, so the required time came out at -1.20 ns and div_reset
failed by 1.67 ns over the Yosys netlist at the typical library, where the
logic's flow passes it.

Fix: the three release pins are left out of the codes' output delay and get
a zero one, as in flow/pll_control.sdc, so the bound stays 3 ns from the
reference edge less the clock uncertainty (2.80 ns required).
