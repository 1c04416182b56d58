Start transient not settled before the step at ss_hot
=====================================================

With the register defaults at N = 16 moved to alpha code 2 and icode 2,
and the oscillator's input mirror at l = 2, the loop bench at ss_hot
still met every lock row at the end of the run, but the phase error 50
cycles after the start was -293 ps and moving about 25 ps a cycle (signoff
sim signoff/pll.toml loop --corner tt,ss_hot,ff_cold, transistors,
schematic). The 2 ns step for the model comparison was therefore taken on
the tail of the start transient at that corner. At tt the error before
the step was -13 ps and at ff_cold it was settled.

Cause: at icode 2 the integral pump is 6 uA against 8 uA before, so the
integral path removes the 1 % frequency offset more slowly, and at ss_hot
it was already the slowest corner. The start at ss_hot also begins with a
jump of the phase error from -1809 ps to +1214 ps in the first reference
cycle, far more than the proportional gain of about 0.25 would give, and
the error then falls to -2407 ps before it recovers. The jump came from
the detector's stray down state at a start with the pumps enabled from
time zero (Loop bench start with the detector in a stray down state).

It stayed open at the time. The error before the step falls by a factor of about
0.93 a cycle, so about 80 cycles would be needed before the step at
ss_hot to come within 30 ps. That takes the bench well over its CPU
budget with the characterisation that the comparison now runs. The model comparison at
ss_hot had to be read with this in mind. The aligned pump release and
icode 3 at N = 16 (Lock flag before the loop had settled at N = 10) came
later; the Closed-loop bench document gives the figures of the present
start.
