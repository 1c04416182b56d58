Model proportional gain above the transistors'
==============================================

With both gains fitted to the loop bench's record, the model's
proportional gain reads 10.7, 14.1 and 8.8 % above the transistors' at
tt, ss_hot and ff_cold, while the integral gains agree within 1.6 %. The
trace follows: the model corrects the first cycles after each step
faster, and trace_pct, taken against the loop's largest correction in one
cycle, reads 17.9, 23.9 and 17.0 %, so row model_agreement fails at
ss_hot (signoff sim signoff/pll.toml loop at fcb70b5 and 038ad28,
Closed-loop bench, Results).

Cause: not established. The model takes the proportional pump's pulse
ratio at mid-window, while the loop at ss_hot runs at vctrl = 0.96 V
against a mid preset of 0.81 V. The ratio at the operating point's input
current has since been added to the model's characterisation (Loop model,
Pulse ratio at the operating point).

Fix: open. The model now takes the pulse ratio at its operating point, and
no loop bench run with it is recorded.
