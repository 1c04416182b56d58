Halved tracking mirror keeps the bandwidth above 1 MHz
======================================================

The planted fault tests/faults/tracking_mirror_half.patch draws the
transconductor's tracking mirror at half its ratio, so itrack is iosc/16
and the proportional pump delivers half its current. The plan expected the
bandwidth rows to fail. With the register defaults of the loop model they
do not: the least bandwidth stays above 1 MHz at every corner, while the
phase margin falls well below 55 degrees (figures in the loop model's
Planted fault section, bench model run on the patched tree).

Cause: halving g lowers the crossover by about half, but the integral gain
a is unchanged, so the zero moves from about a quarter of the crossover to
about the crossover itself. The closed loop then peaks, and its -3 dB point
stays near 1.2 to 1.8 MHz. The phase margin is what the fault moves.

Fix: the fault entry first named the phase margin row. It now names row
pulse_ratio_low of the proportional pump deck, which reads the halved
current directly (ratio_to_alpha_min 0.496 at tt and 0.515 at ss_hot on a
patched copy at c824d84, against at least 0.64) and is short enough for the
fault stage to rerun at every corner (Block bench records, Pulse ratio
rows). The defaults were chosen for the loop alone and were not moved to
make the bandwidth row catch the fault.
