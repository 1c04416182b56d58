Design review
=============

The plan was reviewed against the specification before design work began,
by hand calculation with kit data and no simulation (DR1 to DR12). A second
reading of the plan added cases R1 to R5, and the review of the first
closed loop on transistors added FL1 to FL6. Every one of these findings
was taken into the design. The review of the built specification added
BR1 to BR12. Of these, BR8 and BR10 and the supply ripple of BR3 are left
to later work. The last column names the test, bench or run that covers
each finding, and says plainly where coverage is partial or a figure misses
its budget.

Benches named here are those of signoff/pll.toml. "Every corner" means the
five corners tt, ss_hot, ff_cold, fs_cold and sf_hot for the range, pump,
duty and model rows and for the oscillator's own row in
signoff/oscillator.toml. The rows of the transistor loop (benches loop and
ratios) run at tt, ss_hot and ff_cold only. fs_cold and sf_hot came in with
BR1, so a run made before then covers tt, ss_hot and ff_cold, and the row
names those corners.

Figures credited to the clean-clone CI run at f38d467 come from the whole
sign-off run of .ci/run on a clean clone of main at f38d467, with
pll_oscillator drawn and extracted into every bench. That run also ran the
detector, integral pump, proportional pump and standby exit decks at tt,
ss_hot and ff_cold, inside the characterisation of bench model. A figure
of a bench that CI does not run names its own run, and where that run was
on the schematic the row says so. Block bench figures are in the Block
bench records, the closed loop in the Closed-loop bench document, the model
in the Loop model document, the phase noise in the Phase noise and jitter
document and the routed logic in the Logic flow document.

Plan and first closed loop
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A fixed window around a mid-window count flags reachable targets
       (N = 8 at ff_cold counts 85, N = 16 at ss_hot after extraction 51).
     - major
     - Keep the nearest count, then recount the chosen band at the window
       edge toward the target and flag failure only beyond it.
     - Logic bench cases reach_n8_tt, reach_n8_ff_cold and reach_n16_ss_hot
       lock with no flag, and unreachable_target_flags (bands scaled to
       0.6) flags a calibration failure. The planted fault
       band_choice_reversed fails row logic_bench. In the clean-clone CI
       run at f38d467 every case passed and the fault gave 18 failures.
   * - DR2
     - In lock the Gray count changes inside the synchronisers' aperture,
       so increments read 0 or 2 and a good lock reports slips.
     - major
     - The Gray count advances on the falling edge of fb, at least 10 ns
       from the reference edge in lock.
     - Divider bench, run on the schematic (Block bench records): the Gray
       count changes at least 10.7 ns from the reference edge. The divider
       bench holds no oscillator. Loop bench prints gray_delay_ns on
       transistors at every corner, 12.92, 12.75 and 13.05 ns at tt,
       ss_hot and ff_cold in the clean-clone CI run at f38d467. Logic case
       synchroniser_near_edge holds fb within 0.2 ns of ref for 10,000
       cycles through a synchroniser model that returns old or new at
       random, with no lost-lock, and then a removed fb edge sets
       lost-lock.
   * - DR3
     - Kit reset flip-flops give an up/down overlap of 0.7 to 0.85 ns at
       ss_hot, so the spur and static offset miss.
     - major
     - Transistor-level resettable flip-flops, overlap 100 to 300 ps at
       every corner.
     - Detector bench: overlap 183, 233 and 147 ps at tt, ss_hot and
       ff_cold, the same in the clean-clone CI run at f38d467, and 234 and
       183 ps at the two crossings from the schematic run (Block bench
       records). The detector bench holds no oscillator. Pump bench prints
       the overlap (tr_ps) beside spur_dbc and static_phase_error_ps with
       ten samples at every corner, as rows reference_spur and
       static_phase_error. In the clean-clone CI run at f38d467 tr_ps lay
       within 177 to 193, 221 to 247 and 142 to 153 ps at tt, ss_hot and
       ff_cold, and the worst samples gave -44.0 dBc and 33.1 ps, both at
       ss_hot. The planted fault integral_up_source_finger_width failed
       static_phase_error there (175 to 524 ps). It is now aimed at row
       integral_mismatch instead (BR4).
   * - DR4
     - A kit buffer on ref has a slope-dependent delay, so the ref-to-fb
       skew reaches 0.25 to 0.44 ns at ss_hot.
     - major
     - Identical slope-insensitive receivers on ref and fb.
     - Detector bench, edges from 0.1 to 2 ns: skew at most 15 ps at tt,
       ss_hot and ff_cold for edges up to 1 ns (8.2, 13.2 and 15.0 ps, the
       same in the clean-clone CI run at f38d467), and 39.8 ps at the slow,
       cold crossing from the schematic run (Block bench records). The pump
       bench uses a 0.5 ns reference edge. Partly open: at fs_cold and
       sf_hot the skew reaches 61.6 and 60.0 ps at a 1 ns edge (detector
       bench at c824d84), just over and at the 60 ps block budget, which
       no row judges (note Receiver skew at the skewed corners).
   * - DR5
     - The fixed current mirrored up from a small bias branch keeps its
       relative noise, about 35 ps of jitter alone.
     - blocker
     - An RC filter on the fixed-current mirror gate in the
       transconductor, at 12 kHz rather than the planned 50 kHz, shorted by
       fast_settle during the bias wait.
     - The model bench's noise estimate runs .noise of every current into
       the oscillator at the cycle's bias points and prints the phase
       noise by source (doc/phase_noise.png). Bench oscillator_noise, run
       at tt, ss_hot and ff_cold at fd2ffa0 with the drawn oscillator,
       gives 1.4, 1.1 and 1.3 ps for the fixed current there. Partly open:
       the oscillator's own input mirror gives 4.7, 4.0 and 4.4 ps from a
       relative noise of about 1e-15 /Hz at 1 MHz, and misses the
       5e-16 /Hz budget, although row jitter holds at those corners (7.6,
       11.9 and 5.5 ps in the clean-clone CI run at f38d467).
   * - DR6
     - Long loads give a swing gain G near 10, so load flicker alone gives
       about 14 ps.
     - major
     - Loads short enough that lambda Vsw is at least 0.5.
     - The noise estimate steps one load's width by 1 % and prints the
       swing gain at each corner. Bench oscillator_noise, run at tt,
       ss_hot and ff_cold at fd2ffa0 with the drawn oscillator, gives
       0.78, 1.41 and 0.51 there, all under 2. The load gate is
       still the largest source at tt and ss_hot (5.5 and 9.7 ps).
       Partly open: the oscillator's own sources give -93.3, -89.9 and
       -95.8 dBc/Hz at 1 MHz, above the oscillator's budget of -96 dBc/Hz
       at all three, although row jitter holds.
   * - DR7
     - The loop deck holds 420 to 490 MOSFETs and overruns 30 minutes a
       corner.
     - major
     - At most 350 MOSFETs, a short run, and minutes at least twice the
       longest wall time measured (45 then, 80 now).
     - Loop bench prints loop_mosfets, 350 on the schematics with the
       self-correcting counter. With the drawn oscillator it reads 581 in
       the clean-clone CI run at f38d467, because the extraction lists
       every finger and dummy of pll_oscillator as a device (248 against
       17 in its schematic). A 100 ns slice was timed before the first
       full run. In that CI run the loop run of 110 reference cycles took
       17.2, 17.9 and 17.4 minutes of CPU at tt, ss_hot and ff_cold, and
       the wall time of CI is recorded in the README. Partly open: the
       count is over 350, although the bench finished within the
       minutes = 45 that it had then.
   * - DR8
     - The plan's bandwidth left out the half-period delay. The sampled
       loop gives 2.2 MHz at alpha = 4/16.
     - major
     - Kinc/Kavg 0.85 to 1.15, alpha above 4/16 only where the model allows.
     - Model bench evaluates every ratio and every band that serves it at
       every corner with the register defaults (rows bandwidth_low,
       bandwidth_high and phase_margin) and prints Kinc/Kavg per band.
       The bound on alpha Kinc/Kavg is applied in the band that the search
       keeps. At N = 16 and alpha 5/16 it reads 0.273, 0.248 and 0.287 at
       tt, ss_hot and ff_cold (band 2 at ff_cold) in the clean-clone CI
       run at f38d467, where the bandwidth lay within 1.83 to 2.70 MHz and
       the least phase margin was 59.3 degrees. Band 1 at ff_cold, which
       serves N = 16 only under a band override, reads at most 0.954 over
       its window there, 0.298 at alpha 5/16. N = 10 and 14 moved to
       alpha 5/16 after the jitter estimate at every ratio, and in the
       clean-clone CI run at a59a31b alpha Kinc/Kavg in the band that the
       search keeps read at most 0.296 at N = 10 (band 1 at ff_cold) and
       0.288 at N = 14 (band 2 at ff_cold). Chosen over the five corner
       sets, the defaults are now alpha 4/16 at N = 8 and 10 and 5/16 at
       N = 12 to 16, with icode 1 at every ratio (Loop model, Register
       defaults). Partly open: over the whole window Kinc/Kavg falls to
       0.80 in band 3 at tt, 0.76 in band 3 at ss_hot, 0.83 in band 3 at
       ff_cold and 0.84 in band 2 at ss_hot, under the 0.85 of the fix,
       although the bandwidth and margin rows hold.
   * - DR9
     - Reference edges during standby accumulate into a false lost-lock.
     - major
     - The lock accumulator is held clear from standby entry until two
       reference cycles after the counter release, edge or not (R2).
     - Logic case standby_relock: lock, 50 us of standby and exit with no
       lost-lock, no search, and within 1 % in under 1 us (0.053 us in the
       clean-clone CI run at f38d467).
   * - DR10
     - A short bias wait and a slow preset make band 0's first count low.
     - minor
     - 48-cycle bias wait with fast_settle, preset levels under 2 kohm.
     - Bias bench from power-up with the transconductor and integral pump
       as loads, at every corner and both crossings: preset source at
       most 1.76 kohm, vctrl within 0.052 mV of the middle preset at cycle
       56, the first count of band search. These figures are from the
       schematic run (Block bench records), and the bias bench holds no
       oscillator.
   * - DR11
     - At vctrl = 1.2 V and 1.71 V the hold gate's NMOS is off, so a small
       gate pushes the integral pump out of compliance.
     - minor
     - The gate stays under 5 kohm over the window at ss_hot.
     - Integral pump bench: gate at most 0.69, 0.94 and 0.45 kohm at tt,
       ss_hot and ff_cold in the clean-clone CI run at f38d467, and
       2.23 kohm at the slow, cold crossing from the schematic run (Block
       bench records). The bench holds no oscillator. It prints the pump
       current across the window at every corner, at least 8.18, 7.48 and
       9.12 uA at icode 3 in that CI run.
   * - DR12
     - The spur budget's fixed charge limit already failed at tt.
     - minor
     - The spur is budgeted as alpha f (offset + mismatch overlap + skew).
     - Pump bench prints the terms (pump_offset_ps, eps_p, tr_ps, tskew_ps,
       spur_terms) beside spur_dbc for each of its ten samples at every
       corner. Partly open: in the clean-clone CI run at f38d467
       spur_terms reached 0.0113 in magnitude (ss_hot sample 5) and passed
       the review's 0.01 at two ss_hot samples, although their spurs of
       -44.2 and -44.0 dBc hold row reference_spur.
   * - R1
     - A constant-gm fixed current is proportional to absolute
       temperature, so band 3 tops out below 600 MHz at the slow, cold
       crossing and band 0 bottoms out above 300 MHz at the fast, hot one.
     - major
     - A complementary share made the fixed current fall with
       temperature and lower at ff than at ss. Since BR1 the share follows
       the threshold of an lvt NMOS of the oscillator pair's length, less
       a PTAT share, and keeps both properties (bench bias at e0177d9).
     - Tuning bench at both crossings, rows range_high_cold,
       range_low_hot and band_overlap_crossings. In the clean-clone CI run
       at f38d467 band 3 reached 624.6 MHz at the slow, cold crossing, band
       0 came down to 214.5 and 215.0 MHz at the fast, hot one at 1.71 and
       1.89 V, and the least overlap was 15.2 %.
   * - R2
     - After standby with vctrl near the rail the prescaler can stop, and
       the logic reports lock with no clock.
     - major
     - Release the accumulator a fixed number of reference cycles after
       the counter, edge or not.
     - Logic case standby_no_divided_clock: lost-lock and never lock.
   * - R3
     - Switching the fixed current at its filtered gate or drain makes the
       restart take over 10 us.
     - major
     - The transconductor steers its outputs into a dump in standby.
     - Standby exit bench at every corner prints the restart curve, which
       the model's relock reads (rows relock and relock_fast). Bench model
       runs the same deck, and in the clean-clone CI run at f38d467 the
       relock took 0.053, 0.080 and 0.053 us at tt, ss_hot and ff_cold.
   * - R4
     - A ratio change pulls in without a slip, so no band search runs.
     - major
     - Every ratio change starts a band search.
     - Logic cases ratio_change_n12_to_n14 and ratio_change_n8_to_n16
       with re-search disabled, and ratio_written_in_standby.
   * - R5
     - Normalising the agreement by the imposed step lets a proportional
       gain wrong by more than half pass.
     - major
     - Fit the per-cycle proportional gain from both responses and report
       the larger relative difference.
     - In the clean-clone CI run at f38d467 the loop bench printed gain_pct
       and trace_pct and took the larger as agreement_pct (row
       model_agreement at every corner). agreement_pct read 7.0, 12.0 and
       3.1 % at tt, ss_hot and ff_cold, set by gain_pct at every corner
       (trace_pct 3.2, 7.1 and 2.1 %). The bench now fits both gains and
       takes the worst of three parts (BR9). A unit test of the agreement
       reads a proportional gain wrong by half as 50 %.
   * - FL1
     - The lock rows do not prove that the step was removed. A dead loop
       around a settled oscillator would pass wander and frequency.
     - major
     - Row lock_residual on the mean phase error of the last ten cycles,
       and a start 1 % away in frequency as well as 2 ns late.
     - Loop bench prints residual_phase_ps at every corner. With
       pump_enable held low by tests/faults/pumps_held_low.patch on a copy
       of the tree at fd2ffa0 (drawn oscillator, tt, outside CI), the bench
       printed 4414 ps residual, 3834 ps wander and +16251 ppm, against
       200 ps, 50 ps and 500 ppm for lock_residual, lock_phase and
       lock_frequency (Closed-loop bench document). No gain fits that step
       response, and the bench now keeps its lock figures and leaves
       agreement_pct out. Run again on a copy at 3990e01, signoff sim
       judged lock_residual, lock_phase and lock_frequency (and the
       typical rows) missed and model_agreement not measured.
   * - FL2
     - The integral pump's switch charge, not its DC mismatch, sets the
       static phase error.
     - major
     - Balanced up and down switch charge, and the pump measured with
       pulses.
     - Integral pump bench prints the net charge a cycle at every icode
       at both ends of the window at every corner and both crossings.
       The model reads it. In the clean-clone CI run at f38d467 the net
       charge at icode 3 lay within -0.22 to +0.08 fC at the corners. The
       crossings are from the schematic run (Block bench records), and the
       bench holds no oscillator. Pump bench prints static_phase_error_ps
       with ten samples at every corner, at most 33.1 ps in that CI run.
   * - FL3
     - The counter has stray cycles at ratios 2 and 4 with no way back.
     - major
     - A self-correcting counter within 150 MOSFETs. The logic pulses
       div_reset at every search start, lost-lock and ratio write.
     - Divider bench starts from every stray state at ratios 2 and 4 and
       prints the clocks to return (135 MOSFETs), run on the schematic
       (Block bench records). The divider bench holds no oscillator. Logic
       case counter_stray_state upsets the counter model and locks, and
       passed in the clean-clone CI run at f38d467. Unit tests of
       model/counter.py walk every state at every ratio.
   * - FL4
     - On standby exit fb rises 1 to 4 ns after the releasing reference
       edge, so the detector misses it and vctrl moves 21 mV.
     - major
     - The counter is reset into the state just after the fb rise and the
       pumps are released on the falling reference edge.
     - Standby exit bench of bias, transconductor, oscillator, buffer,
       prescaler, counter, detector and both pumps prints
       first_comparison_ps and vctrl_step_mv at every corner. The model's
       relock places the first divided edge from first_comparison_ps and
       does not apply vctrl_step_mv (BR10). Bench model runs the same deck,
       and in the clean-clone CI run at f38d467 it gave 369, 341 and
       -283 ps and 0.32, -3.56 and -0.30 mV at tt, ss_hot and ff_cold.
   * - FL5
     - The proportional pump bench drove a stand-in mirror. With the real
       mirror the pulsed charge differs by 3 % and a 2 ns pulse swings
       the dummy node by 0.4 V.
     - major
     - Bench the pump into the oscillator's own mirror over the window and
       every alpha code, with a 2 ns case.
     - Proportional pump bench at every corner and both crossings, and the
       pump bench with ten samples on the spur row. The corner figures are
       from the clean-clone CI run at f38d467 and the crossings from runs
       at fd2ffa0, all with the drawn oscillator. Partly open: the pump
       misses its own block budgets of 5 % mismatch and 10 ps skew over
       the window and codes, with up to 7.5, 7.4 and 7.8 % and 46, 56 and
       28 ps at tt, ss_hot and ff_cold, and 11.7 and 11.3 % and 49 and
       45 ps at the slow, cold and the fast, hot crossing. Rows
       reference_spur and static_phase_error hold.
   * - FL6
     - The loop bench's start is not a steady state, so a model fed the
       step alone cannot agree with it.
     - major
     - Compare on a step applied once the loop has settled, or give the
       model the same start, and say which.
     - The reference is delayed by 2 ns 30 reference cycles after the
       start and advanced again 40 cycles later. The model starts at its
       own lock, settles for 40 cycles and takes the same shifts, and the
       fit carries the free response of a start that has not fully settled
       (BR9). ``make lock-plot`` runs through with no ignored error. Partly
       covered: the zero-step start transient in the Closed-loop bench
       document is from a run on the schematic oscillator, before its
       input mirror went to l = 2 and with alpha code 1 at N = 16, and was
       not repeated with the drawn oscillator.
