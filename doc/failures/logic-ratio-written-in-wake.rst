A ratio written at the end of the wake state was lost
=====================================================

In the logic bench case ratio_written_in_wake_4 (locked at N = 10 at tt,
standby cleared, RATIO = 3 written four cycles later, so that ratio_written
is high in the last wake cycle) the sequencer left wake for acquire and no
band search followed. The RATIO register read 3 while the ratio code to
pll_core stayed at 1, and the loop locked again at N = 10. Writes landing in
the first three wake cycles were taken.

Cause: wake is not one of the states that a ratio write interrupts. Its exit
read only search_needed, which the write sets on the edge that ends the
last wake cycle, one edge too late for that exit.

Fix: the wake exit goes to search_start when search_needed or ratio_written
is high (rtl/pll_sequencer.sv). The four cases ratio_written_in_wake_1 to 4
write the ratio in each wake cycle in turn, and all four pass.
