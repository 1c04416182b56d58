Receiver skew at the skewed corners
===================================

With the corners fs_cold and sf_hot added, benches/detector.sp gives a
ref-to-fb skew at the flip-flop clocks of 61.6 ps at fs_cold and -60.0 ps
at sf_hot for a 1 ns reference edge, against a budget of 60 ps for edges up
to 1 ns (``signoff sim signoff/pll.toml detector --corner X`` at c824d84).
At the three signed corners the worst is 15.1 ps. The skew grows with the
edge time at both skewed corners, with opposite signs (fs_cold 11, 33, 62
and 95 ps at 0.25, 0.5, 1 and 2 ns; sf_hot -3, -17, -60 and -168 ps).

Cause: the first stage of each receiver is an nfet_01v8 against a
pfet_01v8_lvt, sized so that its trip point sits about 120 mV under
mid-supply and cancels the lag of slow rising edges. That offset assumes
NMOS and PMOS of the same speed. Fast NMOS with slow PMOS lowers the trip
point further, and slow NMOS with fast PMOS raises it, so the cancellation
fails in opposite directions at fs_cold and sf_hot. The skewed supplies
(1.71 V at fs_cold, 1.89 V at sf_hot) add to it. This is read from the
figures and the sizing, and was not checked with a DC sweep of the trip
point.

Fix: none yet. No row judges the skew, and the pump bench's static phase
error, which includes it, is a row at every corner. The receiver needs a
trip point that follows the two device types together, or the budget of
the reference edge must shrink below 1 ns.
