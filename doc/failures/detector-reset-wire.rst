Overlap sensitive to the reset wire
===================================

Adding the estimated 2 fF of wire on the reset net moved the overlap from
194 to 238 ps at tt (benches/detector.sp). The series pmos pair of the reset
gate was 0.84 um wide at the time.

Cause: the series pair charged the reset net slowly, so a few femtofarads of
wire were a large share of its load and of the overlap.

Fix: the series pair is 2.5 um wide and the overlap is set mainly by the
flip-flop and buffer sizes. Doubling the reset wire to 4 fF now adds 15 ps
to the overlap at tt (hand run of the bench with that netlist change).
