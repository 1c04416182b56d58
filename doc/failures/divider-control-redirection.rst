Comparisons in the bench control block wrote files
==================================================

The first draft of the divider bench measurements, tried in a scratch
deck, compared vectors with ``>`` and ``<``. The line
``let inwin = (tt > 1.2e-9) * (tt < 4.5e-9)`` printed no error of its own,
yet inwin did not exist afterwards and the run folder gained a file named
``1.2e-9)``. A line ``let a1 = tt > 1.2e-9`` made a1 as long as tt, with
no comparison done.

Cause: in the ngspice control language ``>`` and ``<`` are output and
input redirection, as in a shell. The line was cut at the operator and
its result was written to a file.

Fix: the bench uses ``gt`` and ``lt``. The measurements were then checked
on a scratch deck of known waveforms in place of the dividers (a wrong
division, two swapped gray bits, a 200 ps glitch on one gray bit and a
first fb edge one input cycle late), and each fault moved its figure as
expected (13 in place of 14, 4 and 2 gray errors, 2 cycles in place of 1).
