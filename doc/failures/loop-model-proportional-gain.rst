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

Cause: the proportional pump's charge is not linear in the pulse width.
The model takes the pulse current from the extra charge of a pulse 200 ps
longer than the overlap (proportional_pump deck), which is the current
of the first few hundred picoseconds. During a longer lone pulse the idle
half of the pump keeps pulling the dummy node, which the follower cannot
hold, and the idle switched node follows it. At ss_hot a 2 ns up pulse
takes the dummy from 0.83 to 0.43 V and the sink node to 0.37 V, with out
at 0.85 V. When the reset overlap connects that node to out, it takes
its charge back from the oscillator's input. The same deck with the
extra width at 1 ns in place of 200 ps reads a pulse ratio of 0.287 in
place of 0.331 at ss_hot (vctrl 0.933 V, alpha code 2, a hand-edited copy
of the deck, not committed).

The oscillator answers the charge that reaches it as its static gain
predicts. benches/kick_study.py runs band 3 at the N = 16 lock point with
the extracted oscillator, drives pll_detector with one lone pair of edges
a run and compares the clk_out phase 40 and 80 ns later with a run of
coincident edges. The static gain is taken from two runs 10 mV apart in
the same deck, and Kinc of the tuning_curve deck's table agrees with it
within 0.6 % at both corners. The table gives measured over predicted
(Kinc Ip w, with Ip the model's pulse ratio at the operating point times
iin), the part of that which is charge (pump charge over Ip w) and the
phase per charge over Kinc. Both runs are on the design at b0fd7b5,
alpha code 2, 80 ns after the edges. ss_hot ran the script at d977aad,
and tt ran it before its charge integral was moved into a function, a
change that left the ss_hot figures the same to the last digit.

.. list-table::
   :header-rows: 1

   * - Width (ns)
     - ss_hot, measured over predicted
     - ss_hot, charge
     - ss_hot, phase per charge
     - tt, measured over predicted
     - tt, charge
     - tt, phase per charge
   * - up 0.3
     - 0.861
     - 0.895
     - 0.961
     - 0.879
     - 0.907
     - 0.974
   * - up 1
     - 0.836
     - 0.850
     - 0.998
     - 0.869
     - 0.869
     - 1.020
   * - up 2
     - 0.825
     - 0.841
     - 0.990
     - 0.856
     - 0.862
     - 1.007
   * - down 0.3
     - 0.916
     - 0.926
     - 0.984
     - 0.926
     - 0.950
     - 0.974
   * - down 1
     - 0.892
     - 0.905
     - 0.981
     - 0.936
     - 0.938
     - 0.998
   * - down 2
     - 0.891
     - 0.899
     - 0.988
     - 0.942
     - 0.941
     - 1.003

The operating points were vctrl 0.936 V, 600.2 MHz, iin 0.595 mA and a
pulse ratio of 0.331 at ss_hot, and vctrl 0.698 V, 600.9 MHz, iin
0.618 mA and 0.319 at tt. The mean shortfall over the six widths, 13 %
at ss_hot and 10 % at tt, matches the fitted gains of the loop bench.
The input mirror and the transconductor lose under 1.5 % of the pump's
charge, and the phase per charge stays within 4 % of Kinc. ff_cold was
not run.

Fix: open. Two changes are possible. The pump can hold its dummy
against a lone pulse (a follower that sources and sinks the whole pump
current), so that its charge is linear in the width. Or the model can
take the charge as a function of the width: the proportional_pump deck
adds lone pulses of 1 and 2 ns each way at mid window for the register
defaults' alpha codes, 40 ns apart because the dummy recovers over tens
of nanoseconds, and the per-cycle loop interpolates the charge against
the detector error. The small-signal ratio of the present deck stays for
the sampled loop's bandwidth and phase margin, because in lock the
pulses last about one overlap. That adds about 160 ns to two of the
deck's twelve runs, about 20 to 40 CPU seconds a corner in each bench
that characterises the pump.

Attempts on row model_agreement at ss_hot (loop bench, ``signoff sim
signoff/pll.toml loop --corner ss_hot``), each at the commit named:

.. list-table::
   :header-rows: 1

   * - Commit
     - Change tried
     - proportional_pct
     - trace_pct (agreement_pct)
   * - fcb70b5
     - both gains fitted, steps both ways once settled, icode 3
     - 14.1
     - 23.9
   * - 146c25e
     - the model takes the pulse ratio at the operating point's input
       current, register defaults of icode 1
     - 17.1
     - 35.5
   * - 663fd7e
     - the integral pump's output parked on its dummy, so enabling the
       pumps no longer moves vctrl by 10 mV (Integral pump's output node
       floating while the gate is open)
     - 14.6
     - 24.8

The second run started 1102 ps from lock at the delayed step and the
third 853 ps, so an unsettled start still adds to trace_pct at icode 1.
The gain shortfall is the pump's, as the kick study shows, and neither
change above touches it. The row stays open, listed in signoff/pending
with its best figure on the present design, 24.8 %.
