Ripple runs short of edges at a slower clock
============================================

The model bench's --ripple-ratios on the tt run of make corner-cases at
72fb25f stopped at N = 8 with "36 edges, 60 needed for a frequency".

Cause: the shortest fitted span of a ripple run was a fixed 120 ns, which
holds 72 clk_out edges at 600 MHz but 36 at 300 MHz. The rail-gain runs
and the 20 and 50 MHz runs use that span.

Fix: the span also leaves room for a fifth more than the 60 edges that a
fit needs at the run's own output frequency (model.ripple's span_s), which
leaves the N = 16 runs as they were. The same command then ran N = 8 to 14
at tt and fs_cold (e388ee2).
