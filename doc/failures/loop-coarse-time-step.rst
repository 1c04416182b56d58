Loop run at a 40 ps maximum step
================================

To cut the loop bench's CPU time, its tuning search and loop run were run
at tt with a 40 ps maximum time step against the 20 ps in use, by hand
outside signoff with the header, cell netlist and start-up file that
signoff had written (Closed-loop bench, Time step). At the same vctrl the
tuning run read 611.09 MHz against 606.28 MHz, the phase error jumped 60
to 80 ps from cycle to cycle once settled, the wander over the last 10
cycles was 42.9 ps against 7.1 ps, and the fitted integral gain fell by
23 %. The loop run saved 28 % of its CPU.

Cause: the step is too coarse for the oscillator's edges. At 40 ps it
gives about 42 points a cycle at 600 MHz, under the 50 a cycle that the
project uses for frequency, and the edges then land unevenly from cycle
to cycle. It was not studied further.

Fix: the step stays at 20 ps. The CPU was cut by starting the oscillator
at its operating point, seeding the tuning search from the tuning table
and shortening the tuning runs.
