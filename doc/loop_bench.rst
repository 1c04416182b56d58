Closed-loop bench
=================

The loop bench (benches/loop_bench.py, run as ``.venv/bin/python -m
benches.loop_bench`` by bench loop of signoff/pll.toml) runs pll_core with
every leaf block as transistors at one corner. It reads the corner's models
and the leaf netlists that signoff writes, and works in the run folder that
signoff gives it. The loop starts 1 % away from lock in frequency with the
reference 2 ns late and settles. The reference is then delayed by 2 ns,
and later advanced by 2 ns again, and the record of both steps is compared
with the loop model.

Sequence
--------

The codes are fixed logic levels: N = 16 (ratio 4), hold_n high, preset
off, fast_settle low, and the alpha code and icode that the register block
resets to at N = 16, read from rtl/pll_pkg.sv (alpha code 2, 5/16, and
icode 1, 4 uA, at present). osc_enable is high from the operating point,
where the oscillator's outputs are pulled apart (outp at vdd less 0.1 V,
outn at 1.0 V) to start it, and div_reset falls at 12 ns. The reference
comes from a piecewise-linear source with 0.625 ns ramps (0.5 ns from 10
to 90 %) through 50 ohm, and clk_out drives 50 fF.

1. The tuning_curve deck of the model's characterisation runs first. Its
   bands and the preset taps that it reads from its own pll_bias
   (vpreset_low_v, vpreset_mid_v and vpreset_high_v) make the tuning
   table. The control window is vpreset_low to vpreset_high at the
   corner. The band is the one that the band search keeps with the
   measured mid preset (zdomain.searched_band), which was band 3 at tt
   and ss_hot and band 2 at ff_cold in the runs of Results.
2. Tuning runs preset vctrl by .ic, hold the detector and pumps off and
   measure clk_out from 15 to 55 ns. The first runs at the vctrl at which
   the table gives 1.01 times 16 fref, and the second, where the first
   missed by more than 0.1 %, along the table's slope. Secant steps then
   go on until clk_out lies within 0.1 % of 1.01 times 16 fref. Where the
   table puts that point outside the window, or the search leaves it, the
   start is taken at 0.99 times 16 fref. The locked vctrl is read along
   the secant of the two tuning points nearest 16 fref. The search fails
   after six runs.
3. The loop run presets vctrl to the start point. The first reference
   edge comes 2 ns after the first divided edge of the start point's
   tuning run. pump_enable stays low, which holds the detector in reset and
   both pumps off, until a quarter of a reference period before that
   divided edge, as the sequencer releases the pumps aligned on standby
   exit. After 30 reference cycles every edge is 2 ns later (the delayed
   step), and 40 cycles after that every edge is back on time (the
   advanced step). The run ends 55 cycles later, 125 cycles in all.
4. The other decks of the model's characterisation (proportional pump,
   integral pump and detector) run one after another beside the
   transistor runs, and the model is compared with the record.

The oscillator is enabled from the operating point because, enabled from a
transient with osc_enable low, it drifts by about 1 % over the first few
hundred nanoseconds (Ratio bench start drifting out of lock). The pumps
must not be enabled from time zero. The divided clock is high through the
divider reset, and the detector then starts in a stray down state that
makes it count the divided clock a cycle early (Loop bench start with the
detector in a stray down state).

The lock figures are taken over the last 10 reference cycles of the run,
after the advanced step. Phase errors are fb minus ref, rising edges at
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
     - Magnitude of the mean phase error over the last 10 cycles
   * - phase_wander_ps
     - Peak-to-peak of the phase error over the last 10 cycles
   * - frequency_error_ppm
     - Magnitude of the mean clk_out frequency over the last 10 cycles
       against 16 fref (frequency_offset_ppm keeps the sign)
   * - power_mw
     - Mean power from the vdd source over the last 10 cycles
   * - gray_delay_ns
     - Least distance of a transition of gray2, gray1 or gray0 from the
       nearest reference rising edge, over the last 10 cycles
   * - agreement_pct
     - The worst of trace_pct, proportional_pct and integral_pct (Model
       comparison)
   * - transistor_gain, transistor_integral_gain
     - Per-cycle gains g and a fitted to the transistor record
   * - model_gain, model_integral_gain
     - The same fitted to the model's record
   * - transistor_phase_margin_deg
     - Phase margin of the sampled loop with the transistors' fitted gains
   * - model_phase_margin_deg
     - Phase margin of the model at the same band and codes, from its
       parameters, as the model bench computes it
   * - pre_step_residual_ps, pre_step_wander_ps
     - The residual and wander over the 10 cycles before the delayed step
   * - pre_advance_residual_ps, pre_advance_wander_ps
     - The same before the advanced step
   * - initial_phase_ps, peak_phase_ps, pre_step_vctrl_v
     - Phase error at the first reference edge, the largest one before the
       delayed step, and the mean vctrl over the 10 cycles before it
   * - band, vctrl_lock_v, vctrl_start_v, start_offset_ppm, tuning_runs
     - Results of the tuning runs, with the start point's frequency against
       16 fref
   * - vpreset_low_v, vpreset_high_v
     - The window's ends, from the tuning_curve deck
   * - loop_mosfets
     - MOSFETs in pll_core, counted through the hierarchy
   * - cpu_tuning_curve_s, cpu_characterisation_s, cpu_tuning_runs_s,
       cpu_loop_s, cpu_bench_s
     - CPU seconds of the tuning_curve deck, the other characterisation
       decks, the tuning runs, the loop run, and the whole bench with its
       children

Model comparison
----------------

The record runs from 10 cycles before the delayed step to the end of the
run (105 phase errors). The model's record comes from the per-cycle loop
model (model/cycle_loop.py) with the parameters that the characterisation
decks measure at the same corner in the bench's own run folder. The model
starts at its own locked vctrl, found from its tuning table, with the
bench's band and codes, settles for 40 cycles, and is then given the same
reference shifts cycle by cycle. A later reference edge is applied to the
model as an earlier divided clock.

Every cycle k of a sampled loop obeys

.. code-block:: text

   c(k) = -g e(k) - a S(k) + c0 + c1 k

with e the phase error, c the correction of the cycle (the change in e
plus the reference's own move), S the running sum of e over the record,
and g and a the proportional and integral gains a cycle of the Loop model
document (Loop equations). c0 and c1 carry the static phase offset and the
charge on Ci at the record's start, so a record whose start has not fully
settled is fitted as well as a settled one. The four terms are fitted to
each record by least squares. The part of a record that answers the steps
is the record less its free response, which the fitted loop gives from the
record's first error with no step. agreement_pct is the worst of three
parts, each taken against the transistors:

* trace_pct, the largest difference between the two records' responses to
  the steps, as a percentage of the largest correction that the
  transistor loop makes in one cycle after the delayed step;
* proportional_pct, the relative difference of the fitted g;
* integral_pct, the relative difference of the fitted a.

The trace is normalised to the loop's correction and not to the 2 ns step,
because the first error after a step is the step itself in both records
and would hide a wrong gain. On records that the model makes itself, a
model whose integral gain is twice or half the true one reads 100 or 50 %
on integral_pct and over 20 % on trace_pct, and a model with the right
gains reads 0 (tests/test_loop_bench.py). A fit that gives g outside 0 to 2
or a outside 0 to 1, records of unequal length, or a reference that does
not move at the first compared cycle makes the comparison fail. The bench
then keeps its lock figures and prints no agreement_pct, so row
model_agreement fails as not measured. model/agreement.py holds the
figure.

Time step
---------

The maximum time step is 20 ps, about 83 points a cycle at 600 MHz. The
tuning and loop runs use the same step, so their frequency error is common
to both. The runs are limited by the maximum step: the loop run gives
50.4 thousand time points a microsecond at every corner run.

A coarser step of 40 ps was tried with the bench's tuning search and loop
run at tt, by hand outside signoff, with the header, cell netlist and
ngspice start-up file that signoff had written for a tt run of the loop
bench, and that run's tuning table with taps of 0.5, 0.85 and 1.2 V. Both
runs had 45, 35 and 55 cycles in their three parts. The tolerance set for
a coarser step was: tuning frequency at the same vctrl within 0.2 %,
fitted gains within 2 %, and lock figures within 10 ps and 50 ppm of the
20 ps run. The 40 ps run met none of them.

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 ps
     - 40 ps
   * - tuning run at 0.7931 V (MHz)
     - 606.28
     - 611.09
   * - pre_step_wander_ps
     - 5.1
     - 124.7
   * - phase_wander_ps
     - 7.1
     - 42.9
   * - residual_phase_ps
     - 1.6
     - 40.8
   * - fitted g, a (without c0 and c1)
     - 0.249, 0.0215
     - 0.265, 0.0165
   * - loop run CPU (s)
     - 990
     - 711

At 40 ps the settled phase error jumps by 60 to 80 ps from one cycle to the
next, and the run saved only 28 % of the CPU, so the step stays at 20 ps.

Results
-------

The clean-clone CI run at 4c3f492 ran the bench at its three corners on the
present design (the re-proportioned ladder, the register defaults of alpha
code 2 and icode 1 at N = 16, the integral pump's parked output node):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - residual_phase_ps
     - 20.9
     - 83.3
     - 36.2
     - at most 200
   * - phase_wander_ps
     - 18.0
     - 32.7
     - 8.4
     - at most 50
   * - frequency_error_ppm
     - 79.7
     - 156.6
     - 20.2
     - at most 500
   * - power_mw
     - 13.86
     - 12.68
     - 19.38
     - at most 20 at tt
   * - agreement_pct (trace_pct)
     - 19.9
     - 24.8
     - 15.9
     - at most 20
   * - proportional_pct, integral_pct
     - 10.0, 2.3
     - 14.6, 0.3
     - 7.0, 10.6
     - 
   * - transistor_gain, model_gain
     - 0.2529, 0.2782
     - 0.2306, 0.2643
     - 0.2623, 0.2807
     - 
   * - transistor, model phase margin (deg)
     - 74.3, 74.8
     - 76.0, 76.7
     - 73.0, 72.8
     - 
   * - pre_step_residual_ps
     - 398
     - 853
     - 201
     - 
   * - cpu_bench_s
     - 1251
     - 1277
     - 1281
     - 

Every lock row holds. Row model_agreement fails at ss_hot and sits at its
limit at tt, with the model's proportional gain 7 to 15 % above the
transistors' (Model proportional gain above the transistors', which
records the three attempts and the cause). With icode 1 the integral path
is slower than with the earlier icode 3, so the start 1 % off has not
settled by the delayed step (pre_step_residual_ps), and the residual and
wander after the steps are larger than in the runs below.

The runs below are older than that design.

The figures below come from ``signoff sim signoff/pll.toml loop`` at tt
and ss_hot at fcb70b5 and at ff_cold at 038ad28, whose loop bench is the
same (transistors, pll_oscillator extracted, every other cell from its
schematic). In these runs the tuning_curve deck carried a local change
that prints its preset taps, in place of the deck's own print, which comes
with the model's window. The runs predate the re-proportioned preset
ladder, the oscillator's reference from the pair's threshold, the shorter
characterisation decks and the present register defaults: N = 16 ran alpha
code 2 and icode 3 (8 uA), and the taps read 0.500 and 1.200 V at tt. No
run of the bench on the present design is recorded here.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - residual_phase_ps
     - 1.6
     - 24.6
     - 13.2
     - at most 200
   * - phase_wander_ps
     - 7.2
     - 17.5
     - 4.7
     - at most 50
   * - frequency_offset_ppm
     - -22.9
     - -75.9
     - +3.4
     - magnitude at most 500
   * - power_mw
     - 13.94
     - 12.70
     - 19.42
     - at most 20 at tt
   * - agreement_pct
     - 17.9
     - 23.9
     - 17.0
     - at most 20
   * - trace_pct
     - 17.9
     - 23.9
     - 17.0
     - 
   * - proportional_pct
     - 10.7
     - 14.1
     - 8.8
     - 
   * - integral_pct
     - 0.2
     - 1.6
     - 1.5
     - 
   * - transistor_gain, model_gain
     - 0.2495, 0.2763
     - 0.2299, 0.2623
     - 0.2595, 0.2822
     - 
   * - transistor_integral_gain, model_integral_gain
     - 0.02134, 0.02138
     - 0.01408, 0.01430
     - 0.02608, 0.02648
     - 
   * - transistor_fit_residual_pct
     - 1.38
     - 1.47
     - 1.77
     - 
   * - transistor_phase_margin_deg
     - 65.5
     - 69.4
     - 63.5
     - 
   * - model_phase_margin_deg
     - 67.6
     - 71.3
     - 65.1
     - 
   * - pre_step_residual_ps, pre_step_wander_ps
     - 3.8, 38.6
     - 173.0, 108.0
     - 34.8, 28.7
     - 
   * - pre_advance_residual_ps, pre_advance_wander_ps
     - 36.9, 44.2
     - 91.7, 73.0
     - 7.3, 26.0
     - 
   * - gray_delay_ns
     - 12.92
     - 12.77
     - 13.05
     - 
   * - initial_phase_ps
     - -1993
     - -1924
     - -1984
     - 
   * - band
     - 3
     - 3
     - 2
     - 
   * - vpreset_low_v, vpreset_high_v
     - 0.500, 1.200
     - 0.475, 1.139
     - 0.525, 1.261
     - 
   * - vctrl_lock_v
     - 0.7829
     - 0.9728
     - 0.8644
     - 
   * - vctrl_start_v
     - 0.7931
     - 0.9848
     - 0.8747
     - 
   * - start_offset_ppm
     - 10249
     - 10018
     - 10298
     - 
   * - tuning_runs
     - 1
     - 2
     - 1
     - 
   * - loop_mosfets
     - 581
     - 581
     - 581
     - 

Every lock row holds at the three corners, and the Gray count changes at
least 12.7 ns from a reference edge. Row model_agreement holds at tt and
ff_cold and fails at ss_hot, where the model's proportional gain lies
14.1 % above the transistors' (Model proportional gain above the
transistors'). The integral gains agree within 1.6 % at every corner, and
the fitted transistor phase margin lies 1.6 to 2.1 degrees under the
model's.

At tt the start has settled by the delayed step, apart from the last
cycles of its approach. At ss_hot it has not: the pumps' release takes
vctrl about 15 mV below its preset by the first reference edge, so that
start answers like a 2 ns step, and its tail was still 173 ps at the
delayed step. At ff_cold it was 35 ps. The advanced step comes 40 cycles
after the delayed one, inside its tail (37, 92 and 7 ps). The fit's c0 and
c1 take these tails out of the comparison (Agreement fit misled by an
unsettled start). doc/lock_transient.png is still the one that the
datasheet drew from the sign-off run at a59a31b, with a single step. ``make
lock-plot`` draws it afresh from its own tt run, marking both steps.

CPU time
--------

The loop run is limited by its maximum step and gives 50.4 thousand time
points a microsecond, so its CPU follows its length. The CPU seconds of
the same deck a time point varied from 5.4 to 8.5 ms with the load that
other simulations put on the shared 8-core machine, so the points are
given beside the seconds. Both runs below are ``signoff sim
signoff/pll.toml loop --corner tt``. The run before the rework is of
3a68599 with its characterisation decks run one after another, so that
the bench used at most two cores, and with the oscillator enabled at 2 ns,
four tuning runs of 100 ns and one 2 ns step (110 cycles).

.. list-table::
   :header-rows: 1

   * - Part
     - Before, 3a68599
     - After, fcb70b5
   * - tuning runs
     - 110 s, 4 runs, 20060 points
     - 17 s, 1 run, 2765 points
   * - loop run
     - 839 s, 110 cycles, 149699 points
     - 922 s, 125 cycles, 169496 points
   * - tuning_curve deck
     - part of the 640 s beside
     - 483 s
   * - other characterisation decks
     - part of the 640 s beside
     - 236 s
   * - whole bench (user time of signoff sim)
     - 1594 s
     - 1663 s
   * - wall time
     - 16.8 min
     - 23.9 min

The seeded search and the short tuning runs save about 90 s, which the
second step's longer run spends again. The ss_hot and ff_cold runs took
1338 and 1448 s for their loop runs (169678 and 170589 points) on the
loaded machine. The model's characterisation decks were shortened after
these runs. In their own records the tuning_curve deck took 143 s at tt
(ab9fc65), the proportional pump deck 43 to 88 s at the five corners
(0f53809), the integral pump deck 24 to 34 s (88a4242) and the detector
deck 5.5 s (c6d3880), against 483 s for the tuning_curve deck and 236 s
for the other three in the tt run above. The bench has not been timed with
the shortened decks. The tuning_curve deck now runs before the
transistor runs, so the wall time grows by the deck's own. The longest
wall time measured was 39.9 minutes (ss_hot, a run of 140 cycles), so the
bench has minutes = 80.

Start with no step
------------------

The loop did not start in a steady state when the oscillator was enabled
at 2 ns, which is why the model is compared on steps taken once the loop
has settled. A one-off run at tt started at the locked vctrl with no
frequency offset, and with the first reference edge on the first divided
edge of the tuning run. It used the bench's options of that time
(``--start-offset 0 --start-delay 0 --settle-cycles 30 --step-cycles
11``), outside signoff, with the header, cell netlist and ngspice start-up
file that signoff had written for a tt run of the loop bench. Its tuning
search stopped at 0.6938 V, 8 ppm from 16 fref and 0.1 mV from the
interpolated locked vctrl of that run. The run was made on the design as it
was before the oscillator's input mirror went to l = 2, with alpha code 1
(4/16) and icode 3 (8 uA) at N = 16, the oscillator enabled at 2 ns, and
the pumps enabled from time zero. It was not repeated on the present
design.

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
30 cycles the error was still moving 15 ps a cycle. The run took 12.9
minutes of CPU.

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
extracted and the oscillator enabled at 2 ns, and run once with
``signoff sim signoff/pll.toml loop --corner tt``. Its tuning runs chose
the same band and start point as the clean-clone CI run at f38d467 did at
tt (band 3, 0.7973 V, 0.99 % above 16 fref), and the oscillator then ran
free from the start point.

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

No proportional gain fitted its step response. The bench keeps its lock
figures when the comparison finds no gain and prints no agreement_pct. The
patch was run again on a copy of the tree at commit 3990e01 in the same
way: the same figures to the last digit, and signoff sim judged
lock_residual, lock_phase, lock_typical_phase, lock_frequency and
lock_typical_frequency missed, model_agreement not measured, and power met
at 14.14 mW. The patch has been brought to the present bench, which was
not run with it.

Supply ripple run
-----------------

The ripple loop bench (benches/ripple_loop_bench.py, bench ripple_loop of
signoff/pll.toml, at tt) finds the N = 16 lock point with the loop bench's
tuning runs, starts the loop there with no phase step, and after 20
reference cycles starts a 20 mV peak-to-peak sine on vdd at a reference
edge. It runs one ripple period more. The clk_out edges after the onset
are taken from an even clock, and twice the amplitude of their
displacement at the ripple frequency, with a constant, a slope and a
curvature fitted out, is the periodic jitter. The model runs the same
onset: the supply gain of the lock point at that frequency, measured by the
model bench's ripple decks in the same bench, drives the sampled loop from
rest, and its displacement over the same span gets the same fit. The row
ripple_agreement holds the two within 25 %. The frequency is the worst of
the model bench at tt, 1 MHz.

At 1 MHz at tt (``signoff sim signoff/pll.toml ripple_loop --corner tt``
at 01539cc) the transistors gave 256.0 ps and the model 235.8 ps, 7.9 %
apart. The model's periodic state is 289.3 ps, because the integral path
has not settled within one period of the onset. The loop wandered 38.5 ps
over the ten cycles before the onset. The bench took 1492 CPU-seconds, of
which the loop deck took 989 and the supply gain decks 189, with other
simulations on the machine.

In the clean-clone CI run at 6d4aac8 the bench gave 257.9 ps on
transistors and 229.8 ps in the model, 10.9 % apart (row
ripple_agreement), with the supply gain at 1 MHz from fitted edges, and
took 1100 CPU-seconds and 17 min of wall time.
