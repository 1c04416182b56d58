Plain sinks changed with their drain voltage
============================================

The first outputs were plain nmos sinks at l = 2 um. The bias bench
(signoff sim with the scratch configuration, bench bias) gave
iref_osc_compliance_pct of 6.6 at tt, 5.9 at ss_hot and 7.3 at ff_cold for
a drain swept from 0.4 to 1.4 V. The current rose almost linearly with the
drain, so the drain range of the users moved iref_osc by several percent.

Cause: output conductance of the sinks, about 7 %/V.

Fix: each output has a cascode (mnko, mnkp, mnkb) biased from a weak
diode (mnk) that sets the sink drains near 0.25 V. The same figure is now
0.40 at tt and at most 1.08 at every corner and crossing.

Since iref_osc was doubled and given a falling temperature coefficient,
its node runs from 0.36 V (ss, -40 C) to 0.95 V (ff, 125 C). The sweep now
covers 0.35 to 1.1 V, and the figure is at most 1.52 (ff and 125 C) over
the five runs of the bias bench.
