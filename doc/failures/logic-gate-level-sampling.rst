Gate-level run read the outputs before the flip-flops switched
==============================================================

The logic bench's harness read the outputs in the read-only phase of each
clock edge, which in the RTL already holds the values that the edge
registered. On the routed netlist with the kit's functional cell models,
every flip-flop switches one unit delay (1 ns) after its edge, so the same
reads returned the values from before the edge. 9 of the 20 logic cases
then failed at gate level: the first rising-edge read found osc_enable
unknown, and the ratio appeared to move outside div_reset in the first
cycle of several cold-lock cases, because the rising and falling reads of
one cycle came from different cycles.

Fix: the harness waits PLL_OUTPUT_SETTLE_PS after each edge before it
reads (model/logic_harness.py). The gate-level build in model/rtl_loop.py
sets it to 2 ns, twice the unit delay, and the RTL runs keep 0, so their
reads are unchanged. The reset test reads at the same points. With the
settling time all 20 cases and the reset test pass on the routed netlist.
