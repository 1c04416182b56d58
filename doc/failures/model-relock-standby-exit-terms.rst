Relock without the standby exit's measured terms
================================================

The per-cycle loop placed the first divided edge after a standby exit at
the standby exit deck's first_comparison_ps and scaled the restarted
oscillator by the deck's restart curve, but it left out the vctrl step as
hold_n and pump_enable rise (vctrl_gate_step_mv), the step across the first
comparison (vctrl_step_mv) and the restart's frequency offset
(restart_offset_pct). Its restart curve ran against the restarted
frequency, so the restarted oscillator settled onto the locked one.
Row relock read N = 16 alone.

Cause: the parameter set carried the first comparison's step without any
use of it, and did not read the other two figures from the deck.

Fix: the parameter set carries gate_vctrl_step_v and restart_offset, and a
set without them is refused at a restart. After a standby exit the loop
scales the oscillator by the restart curve times one plus the offset, and
holds the offset after the curve ends. It adds the gate step to vctrl as the
pumps start, keeps the first comparison at the deck's time error, and
replaces the integral charge of that comparison by the deck's step. The
model bench reports the relock of cycle_loop.relock at every ratio and
relock_us as the worst of them. The figures are in the block records,
section Standby exit.
