Closed-loop bench
=================

The loop bench (benches/loop_bench.py, run as ``.venv/bin/python -m
benches.loop_bench`` by bench loop of signoff/pll.toml) runs pll_core with
every leaf block as transistors at one corner. It reads the corner's models
and the leaf netlists that signoff writes, and works in the run folder that
signoff gives it. The loop starts 1 % away from lock in frequency with the
reference 2 ns late and settles. A 2 ns reference step then follows, and
its response is the one compared with the loop model.

Sequence
--------

The codes are fixed logic levels: N = 16 (ratio 4), hold_n high, preset
off, fast_settle low, and the alpha code and icode that the register block
resets to at N = 16, read from rtl/pll_pkg.sv (alpha code 2, 5/16, and
icode 3, 8 uA, at present). The band is 3 unless 600 MHz lies
below band 3's window at the corner, as at ff_cold, where band 2 is used
because the band search would choose it. osc_enable rises at 2 ns and
div_reset falls at 12 ns. The reference comes from a piecewise-linear
source with 0.625 ns ramps (0.5 ns from 10 to 90 %) through 50 ohm, and
clk_out drives 50 fF.

1. Tuning runs preset vctrl by .ic, hold the detector and pumps off and
   measure clk_out from 45 to 100 ns. A run at the window bottom (0.5 V)
   picks the band. A secant search from there and the window middle finds
   the start point, the vctrl at which the oscillator runs at 1.01 times
   16 fref to within 0.1 % of 16 fref. Where that point lies outside the
   window the search takes 0.99 times 16 fref instead. The locked vctrl is
   interpolated between the two tuning points nearest 16 fref. The search
   fails after nine runs or when the voltage leaves the window.
2. The loop run presets vctrl to the start point. The first reference
   edge comes 2 ns after the first divided edge of the start point's
   tuning run. pump_enable stays low, which holds the detector in reset and
   both pumps off, until a quarter of a reference period before that
   divided edge, as the sequencer releases the pumps aligned on standby
   exit. From the 51st reference edge on, every edge is 2 ns later (the
   step), and the run goes on for 60 reference cycles after it.

The pumps must not be enabled from time zero. The divided clock is high
through the divider reset, and the detector then starts in a stray down
state that makes it count the divided clock a cycle early (Loop bench start
with the detector in a stray down state).

The lock figures are taken over the last 10 reference cycles of the run,
when the step has settled. Phase errors are fb minus ref, rising edges at
vdd/2 on the detector's inputs, positive when fb is late. Every missing
edge, short run or ngspice error makes the bench exit non-zero. The
per-cycle phase error, vctrl and reference shift go to loop_cycles.csv in
the run folder, which ``make lock-plot`` draws as doc/lock_transient.png.
That target runs the same script as bench lock_plot, which no row reads,
so that only a failed run stops it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - residual_phase_ps
     - Magnitude of the mean phase error
   * - phase_wander_ps
     - Peak-to-peak of the phase error
   * - frequency_error_ppm
     - Magnitude of the mean clk_out frequency against 16 fref
       (frequency_offset_ppm keeps the sign)
   * - power_mw
     - Mean power from the vdd source
   * - gray_delay_ns
     - Least distance of a transition of gray2, gray1 or gray0 from the
       nearest reference rising edge
   * - agreement_pct
     - Agreement of the loop model with the step response (see Model
       comparison)
   * - step_gain
     - Per-cycle proportional gain fitted to the step response
   * - pre_step_residual_ps, pre_step_wander_ps, pre_step_vctrl_v
     - The same over the 10 cycles before the step, and the mean vctrl
   * - initial_phase_ps, peak_phase_ps
     - Phase error at the first reference edge, and the largest one before
       the step
   * - band, vctrl_lock_v, vctrl_start_v, start_offset_ppm
     - Results of the tuning runs, with the start point's frequency against
       16 fref
   * - loop_mosfets
     - MOSFETs in pll_core, counted through the hierarchy

Time step
---------

The maximum time step is 20 ps, about 83 points a cycle at 600 MHz. A
tuning run at ss_hot near 600 MHz, on the oscillator as it was before its
input mirror went to l = 2, repeated with maximum steps of 5, 10,
15 and 20 ps, gave 603.3, 606.0, 604.1 and 604.8 MHz, a scatter of 0.45 %
with no trend in the step, and the same cycle-to-cycle period spread of
0.10 %. Over the first 30 cycles of the loop run at ss_hot the phase errors
at 10 and 20 ps differed by 15 ps at most, although the two tuning
searches had picked start points 2 mV apart. The settled phase error
varies by about 4 ps from cycle to cycle at 20 ps. The tuning runs and
the loop run use the same step, so their frequency error is common to
both.

Model comparison
----------------

The step response runs from the last comparison before the step to the
end of the run (61 phase errors). agreement_pct is the larger of two
figures, both taken against the transistors:

* the largest difference between the model's and the transistors' phase
  error over the cycles after the step, as a percentage of the largest
  transistor error after the step;
* the relative difference of the per-cycle proportional gain g fitted to
  each response.

g is fitted by least squares over the first six cycles after the step to
e(k+1) - e(k) = -g e(k) - h S(k), with e measured from the last error
before the step and S the running sum of e since the step. The h term
takes up the pull of the integral path, which would otherwise be charged
to g. A fit that gives g outside 0 to 2, a response with no step or
responses of unequal length make the comparison fail. model/agreement.py
holds the figure.

The model's response comes from the per-cycle loop model
(model/cycle_loop.py) with the parameters that the characterisation decks
measure at the same corner in the bench's own run folder (the tuning,
pump and detector parts of model/characterise.py). The characterisation
runs beside the transistor runs, because neither needs the other. The
model starts at
its own locked vctrl, found from its tuning table, with the bench's codes,
settles for 40 cycles, and then has its reference delayed 2 ns. Its
undisturbed error at the step's comparison stands for the comparison
before the step. The bench prints model_vctrl_lock_v, model_gain,
trace_pct and gain_pct beside agreement_pct.

Results
-------

The figures below come from the whole sign-off run of .ci/run on a clean
clone of main at 20c7103 (``signoff run signoff/pll.toml``, bench loop at
tt, ss_hot and ff_cold, transistor schematics), with the aligned pump
release, the self-correcting counter and the register defaults of this
release. The run before it, at c030aec, printed the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - residual_phase_ps
     - 17.5
     - 15.9
     - 4.6
     - at most 200
   * - phase_wander_ps
     - 5.0
     - 11.3
     - 4.9
     - at most 50
   * - frequency_offset_ppm
     - -6.6
     - +44.9
     - +1.3
     - magnitude at most 500
   * - power_mw
     - 12.19
     - 11.25
     - 17.27
     - at most 20 at tt
   * - agreement_pct
     - 6.0
     - 11.7
     - 3.9
     - at most 20
   * - trace_pct
     - 2.6
     - 6.0
     - 2.9
     -
   * - gain_pct
     - 6.0
     - 11.7
     - 3.9
     -
   * - step_gain
     - 0.261
     - 0.244
     - 0.275
     -
   * - model_gain
     - 0.277
     - 0.273
     - 0.286
     -
   * - gray_delay_ns
     - 12.91
     - 12.74
     - 13.04
     -
   * - pre_step_residual_ps
     - 9.7
     - 50.0
     - 4.7
     -
   * - pre_step_wander_ps
     - 10.2
     - 64.9
     - 5.4
     -
   * - initial_phase_ps
     - -1949
     - -1913
     - -1996
     -
   * - band
     - 3
     - 3
     - 2
     -
   * - vctrl_lock_v
     - 0.6612
     - 0.8620
     - 0.7500
     -
   * - model_vctrl_lock_v
     - 0.6588
     - 0.8483
     - 0.7503
     -
   * - pre_step_vctrl_v
     - 0.6565
     - 0.8436
     - 0.7501
     -
   * - vctrl_start_v
     - 0.6705
     - 0.8726
     - 0.7578
     -
   * - start_offset_ppm
     - 9931
     - 10039
     - 9784
     -
   * - loop_mosfets
     - 350
     - 350
     - 350
     -
   * - alpha_code, icode
     - 2, 3
     - 2, 3
     - 2, 3
     -

Every lock row and the model agreement hold at the three corners, and the
Gray count changes at least 12.7 ns from a reference edge. The residual
phase is the static offset of the loop less what is left of the step's
slow tail. The start transient has settled at tt and ff_cold by the step
(under 10 ps before it). At ss_hot it is 50 ps and still moving a few
picoseconds a cycle, so the comparison there includes a small part of the
start's tail, which shows in its larger gain_pct. doc/lock_transient.png
is drawn by model/plot_lock.py from the tt run's loop_cycles.csv, as
``make lock-plot`` draws it from its own run.

Start with no step
------------------

The loop does not start in a steady state, which is why the model is
compared on a step taken once the loop has settled. A one-off run at tt
started at the locked vctrl with no frequency offset, and with the first
reference edge on the first divided edge of the tuning run. It used the
bench's options ``--start-offset 0 --start-delay 0 --settle-cycles 30
--step-cycles 11``, outside signoff, with the header, cell netlist and
ngspice start-up file that signoff had written for a tt run of the loop
bench. Its tuning search stopped at 0.6938 V, 8 ppm from 16 fref and 0.1 mV
from the interpolated locked vctrl of that run. The run was made on the
design as it was before the oscillator's input mirror went to l = 2, with
alpha code 1 (4/16) and icode 3 (8 uA) at N = 16, and enabled the pumps
from time zero. It was not repeated on the present design.

.. list-table::
   :header-rows: 1

   * - Reference cycle
     - 0
     - 1
     - 2
     - 3
     - 4
     - 6
     - 8
     - 10
     - 15
     - 20
     - 25
     - 29
   * - Phase error (ps)
     - +227
     - -28
     - +386
     - +777
     - +772
     - +334
     - +42
     - -148
     - -304
     - -231
     - -114
     - -36

vctrl rose 2.4 mV over the first eight cycles and then fell to 692.6 mV,
1.2 mV below the locked vctrl of the tuning runs, so the oscillator with
the pumps running settles away from its free-running tuning point. After
30 cycles the error was still moving 15 ps a cycle. The 2 ns step taken
there gave a step_gain of 0.213, against 0.210 from the settled step at
tt. The run took 12.9 minutes of CPU.

A run outside signoff must set SPICE_USERINIT_DIR to the spice folder that
signoff writes (build/signoff/NAME/spice), because the PDK's models are
read with ngbehavior=hsa. Without it the same run found the locked vctrl
at 0.717 V.

Loop with the pumps off
-----------------------

A run with the loop open shows that the lock figures leave their rows when
the loop does not work. tests/faults/pumps_held_low.patch holds pump_enable
at 0 V through the loop run (the tuning runs already hold it low). It is
not a fault of signoff/pll.toml, so CI never applies it. The patch was
applied to a copy of the tree at fd2ffa0, with pll_oscillator drawn and
extracted, and run once with ``signoff sim signoff/pll.toml loop --corner
tt``. Its tuning runs chose the same band and start point as the
clean-clone CI run at f38d467 did at tt (band 3, 0.7973 V, 0.99 % above
16 fref), and the oscillator then runs free from the start point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Pumps off, tt
     - Row and limit
   * - residual_phase_ps
     - 4414
     - lock_residual, at most 200
   * - phase_wander_ps
     - 3834
     - lock_phase and lock_typical_phase, at most 50
   * - frequency_offset_ppm
     - +16251
     - lock_frequency and lock_typical_frequency, magnitude at most 500
   * - power_mw
     - 14.14
     - power, at most 20
   * - gray_delay_ns
     - 6.56
     -

No proportional gain fits its step response (the fit gives -0.19). In that
first run the bench then exited non-zero at the model comparison, after it
had printed the figures above, and signoff sim reported every row of the
bench as not measured. The bench now keeps its lock figures when the
comparison finds no gain and prints no agreement_pct. The patch was run
again on a copy of the tree at commit 3990e01 in the same way: the same
figures to the last digit, and signoff sim judged lock_residual,
lock_phase, lock_typical_phase, lock_frequency and lock_typical_frequency
missed, model_agreement not measured, and power met at 14.14 mW.

The divided clock gains 195 ps on the reference in the first cycle and 416
to 432 ps a cycle from the sixth on, so the phase error passes through
half a reference period twice in the run, and the residual is smaller
than the largest error (13.1 ns). Over the last 10 cycles the oscillator
runs 1.63 % above 16 fref, against 0.99 % in the start point's tuning run,
so the free-running oscillator settles about 0.6 % above the frequency
that the tuning runs read from 45 to 100 ns. The tuning and loop runs took
2.5 and 13.9 minutes of CPU, and the whole bench 19.0 minutes of wall time
with the characterisation beside it.

The same test on the schematic oscillator, before its input mirror went to
l = 2 and with alpha code 1 at N = 16, gave 7670 ps and +10793 ppm.

CPU time
--------

A 100 ns slice of the loop deck at tt, with the piecewise-linear
reference and a 10 ps maximum step, took 48.6 s of CPU with the stock
ngspice before the first full run (run by hand, without signoff's
start-up file). The first full run at 10 ps, with six
tuning runs of 130 ns and 72 loop cycles, then took 28.3 minutes of CPU
(Loop bench too short after the mid-run step). The lengths in use come
from the settling measured in the runs at 10 ps (Loop bench too short at
ss_hot).

The CPU times of the runs in the results table, as the bench printed them
for its own ngspice runs in the run at 20c7103, are below. The characterisation decks of the
model comparison run beside the tuning and loop runs, so they add CPU time
but little wall time. In the sign-off run the three loop benches ran
beside the other benches of CI on 8 cores, and the loop bench, about 30
minutes of wall time a corner, was the longest. The bench has
minutes = 45.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tuning runs
     - Tuning (min)
     - Loop, 110 cycles (min)
     - Characterisation (min)
   * - tt
     - 5
     - 3.5
     - 15.5
     - 8.7
   * - ss_hot
     - 4
     - 2.9
     - 15.3
     - 8.2
   * - ff_cold
     - 6
     - 4.2
     - 16.0
     - 9.1
