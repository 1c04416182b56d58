The top-level deck stalls at its start
======================================

The transistor deck of the top level (pll_top with pll_control in d_cosim
under Icarus, the extracted oscillator and every other leaf as
transistors, tt) stalls before the reset release at 1 ns, with a busy CPU
and no message.

Cause: the co-simulation shell (benches/top_level_cosim.sv) declares one
33-bit output port, digital_out[32:0]. ngspice 45 carries each Verilog
port of an Icarus module in one 32-bit word, and a wider port makes its
step loop forever at the first output change (Tool notes, ngspice). The
33 outputs on acontrol in spice/pll_top.spice can stay, because the split
is made in the shell's ports.

Fix: open. The shell's output must be split into ports of 32 bits or fewer,
which ngspice takes in declaration order.
