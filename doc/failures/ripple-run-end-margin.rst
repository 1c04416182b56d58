Ripple run ending inside its last period
========================================

The model bench stopped at fs_cold in ``make corner-cases`` at 869b5ca
with "the edges span 199.6 ns, under one ripple period" at 5 MHz. The
other four corners ran.

Cause: each ripple run stopped 1 % after one period past its settling
time, and the fitted span runs from the first clk_out edge after the
settling to the last edge before the stop. At about 600 MHz the two
partial cycles at the ends can take more than the 2 ns margin of a 200 ns
span, so the fit refused a span that fell short of the period by less
than a cycle.

Fix: a run ends 2 % plus 10 ns after its period (model.ripple's
run_stop_s), which holds at least six more edges than the span needs, and
a test fits a whole run to its stop at every CI ripple frequency.
