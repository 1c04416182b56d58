Integral pump down current rising across the window
===================================================

With the control window read at the measured preset taps, the integral_pump
bench at ff_cold (signoff sim, nominal devices) gave an up to down mismatch
of 5.20 % at icode 0 at the top tap (1.26 V), over the budget of 5 %. The
other corners gave 2.6 to 4.1 %, all at the top tap.

Cause: the down current came from a 32/4 um nfet_01v8 sink at 0.07 uA/um,
deep in weak inversion, whose output conductance let the current rise by
6.6 % between vctrl 0.5 and 1.25 V at icode 0 (4.2 % at icode 3, 3.2 % at
icode 7). The up source moved by only 0.5 % over the same range. The sink's
diode sits at a fixed drain voltage, so the difference appears whole as
mismatch at the top of the window, which now reaches 1.26 V at the high
supply.

A sink of 32/8 um only brought the ff_cold figure from 5.0 to 3.5 % at
1.2 V. At a width to length ratio of 1 (12/12 um) the slope almost vanished,
but at sf_hot the sink then left its saturation at the bottom of the window
at icode 7 (4.6 % at 0.5 V).

Fix: sink_diode and sink are 24/12 um (two fingers). The same bench then
gave 1.75 to 2.64 % at the five corners, worst at ff_cold at the top tap.
