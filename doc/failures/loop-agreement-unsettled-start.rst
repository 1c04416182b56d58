Agreement fit misled by an unsettled start at ss_hot
====================================================

The loop bench with the reference delayed and then advanced, 35, 50 and 55
cycles in its three parts, and the two gains fitted from deviations about
the mean of the four errors before the step, read agreement_pct =
1136 % at ss_hot (signoff sim signoff/pll.toml loop --corner ss_hot at
1234bfe, transistors, extracted oscillator). The fitted integral gain of
the transistors was 0.00115 against the model's 0.0142, with a fit
residual of 10.8 % of the largest correction. The lock rows held
(22 ps of wander, 24.6 ps of residual). At tt the same bench read
18.7 %, with a residual of 1.5 %.

Cause: at ss_hot the start had not settled when the reference was
delayed. The release of the pumps took vctrl 15 mV below its preset by the
first reference edge, which left the start close to lock in frequency but
2 ns late, so the start answered like a 2 ns step. Its tail was still
116 ps and falling 5 to 7 ps a cycle at the step, and it went on under
both steps. The fit charged that tail to the integral path.

Fix: the fit carries a constant and a term linear in the cycle beside the
two gains. For a sampled loop they are exactly the static phase offset and
the charge on Ci at the record's start, so a record whose start has not
settled is fitted as well as a settled one, and the trace compares each
record less its fitted free response. Refitted from the same run's
loop_cycles.csv, the transistors' integral gain became 0.0141 against the
model's 0.0143, the residual 1.5 %, and agreement_pct 24.6 %, now set by
the proportional gain (Model proportional gain above the transistors').
