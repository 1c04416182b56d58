The Gray bound counted the clock tree's latency
===============================================

The first SDC gave the Gray inputs and rst_n their zero input delay with
the same ``at_mean_arrival`` words as the host's ports. Once the tree was
built that added a reference pin, and set_max_delay -ignore_clock_latency
still started the path at that register's clock arrival (0.90 ns at the
slow corner), while the 2 ns bound at the other end carried no latency.
The bound was met, but the Gray path's derated setup slack at the slow
corner was 0.49 ns where the wire and port buffer take only 0.34 ns.

Fix: the crossing inputs take ``set_input_delay -clock ref_clk 0.0`` with
no reference pin, so the bound measures the wire and buffers alone. The
slow corner's setup slack on that path rose to 1.39 ns.
