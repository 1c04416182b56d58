Model proportional gain above the transistors'
==============================================

With both gains fitted to the loop bench's record, the model's
proportional gain reads 8.8 to 13.9 % above the transistors' at the three
signed corners, while the integral gains agree within 2 %. The trace then
follows: the model corrects the first cycles after each step faster, and
trace_pct, taken against the loop's largest correction in one cycle, reads
17.0 % at ff_cold and 24.6 % at ss_hot, so row model_agreement fails at
ss_hot (loop bench runs of Closed-loop bench, Results).

Cause: not established. The model takes the proportional pump's pulse
ratio at mid-window, while the loop at ss_hot runs at vctrl = 0.96 V
against a mid preset of 0.81 V. The ratio at the operating point's input
current is being added to the model's characterisation.

Fix: open. The comparison is to be repeated once the model takes the
pulse ratio at its operating point.
