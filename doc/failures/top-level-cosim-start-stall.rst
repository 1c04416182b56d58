The top-level deck stalls at its start
======================================

The first transistor deck of the top level (pll_top with pll_control in
d_cosim under Icarus, the extracted oscillator and every other leaf as
transistors, tt) did not reach 0.5 ns of simulated time within 150 to
200 s of CPU, and 20 ns had not been reached after 600 s. A small deck
with the same bridges and the same d_cosim settings but no transistors ran
100 ns at 10 ps steps in well under a second, and the transistor loop
deck covers 3.3 us in about 1400 s.

Each of these changes left the stall in place, on the same deck cut to
0.5 ns: trtol held at 7 (option xtrtol, ngspice otherwise lowers trtol to
1 when XSPICE devices are present), no KLU and the default reltol, the
initial condition on vctrl removed, the d_cosim output delay raised from
1 ps to 100 ps, the bridge levels written as numbers instead of
expressions of the subcircuit's supply parameter, and the time step capped
at 20 ps or left to the truncation error.

Cause: not found. The stall comes before the reset release at 1 ns, so no
register write, preload or routed delay of the logic has acted yet, which
points at the operating point handed from the event-driven bridges to the
transistors or at the first steps of the mixed run.

Fix: open. The top-level bench cannot produce its figures until the deck
runs. The next steps are a deck with the d_cosim instance replaced by
constant digital sources through the same bridges, to tell the bridges
from the co-simulation, and the step history of the first nanosecond.
