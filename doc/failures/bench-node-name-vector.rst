Duty bench search stalled on a node name
========================================

The first duty bench kept its control voltage in a vector named vctrl. The
ten samples at tt failed with ``argument out of range for divide``, and
every run of the search after the second simulated the same voltage.

Cause: the deck has a node named vctrl, and after a transient run ngspice
finds the node's waveform under that name before the bench's own vector.
The secant step then read a waveform instead of a number, and the source
was never moved.

Fix: the search vector is named control_voltage. No vector of the benches
shares a name with a node.
