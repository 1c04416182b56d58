Design review
=============

The plan was reviewed against the specification before design work began,
by hand calculation with kit data and no simulation (DR1 to DR12). A second
reading of the plan added cases R1 to R5, and the review of the first
closed loop on transistors added FL1 to FL6. Every one of these findings
was taken into the design. The review of the built specification added
BR1 to BR12, of which BR8, BR10 and the headroom and supply rejection of
BR3 are left to later work. The last column names the test, bench or run that
covers each finding, and says plainly where coverage is partial or a figure
misses its budget.

Benches named here are those of signoff/pll.toml. "Every corner" means the
five corners tt, ss_hot, ff_cold, fs_cold and sf_hot for the range, pump,
duty and model rows and for the oscillator's own row in
signoff/oscillator.toml. The rows of the transistor loop (benches loop and
ratios) run at tt, ss_hot and ff_cold only, and the power rows at tt. fs_cold
and sf_hot came in with BR1, so a run made before then covers tt, ss_hot and
ff_cold, and the row names those corners.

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

Review of the built specification
---------------------------------

The built design was read on main at e56cd64 (netlists, block decks and
records, RTL, cocotb cases, the flow's script and constraints, datasheet
and README), with the whole .ci/run on a clean clone and a few runs of
single decks and copies (BR1 to BR12). Figures credited to the
clean-clone CI run at 4c3f492 come from the whole .ci/run on a clean clone
of main at that commit, at five corners; every other figure names its own
run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR1
     - No signed corner held fs, which is this oscillator's slowest. At
       fs, -40 C and 1.71 V with high passives band 3 reached 603.2 MHz at
       the top of the window, against 624.6 MHz at ss. The review took fs
       for slow PMOS with fast NMOS, but in the kit's models as installed
       fs is slow NMOS with fast PMOS. The slow lvt pair widens the swing,
       and the earlier reference, from an lvt PMOS, was lowest where the
       PMOS is fast (note Range lost at the skewed corners).
     - blocker
     - Corners fs_cold and sf_hot in both limits files (3a68599).
       iref_osc is a threshold share of an lvt NMOS of the pair's length,
       less a PTAT share, so it follows the pair's swing, and the ladder's
       taps were re-proportioned to 0.263, 0.483 and 0.702 of vdd
       (91beaad, 58a1b91 and e0177d9).
     - The range, pump, duty and model rows and the oscillator's own
       top_frequency row run at all five corners. The tuning bench at
       e0177d9 keeps band 3's top at or above 657.7 MHz at every corner
       and crossing (ss, -40 C, 1.71 V) and at 755.0 MHz at fs_cold, and
       ``signoff run signoff/oscillator.toml`` passed at five corners at
       the same commit. The skewed crossings (fs at 125 C, sf at -40 C) are
       in the Block bench records (Skewed crossings), one run of each
       block's shortest bench at 5e196f0, and no row judges them. In the
       clean-clone CI run at 4c3f492 band 3 reached 725.83 MHz at ss_hot
       and 657.67 MHz at ss, -40 C, the least overlap was 10.10 % at
       fs_cold, and the pump bench's worst figures with mismatch were at
       fs_cold (spur -40.46 dBc, static phase error 95.15 ps).
   * - BR2
     - The preset ladder divides vdd, so its top tap sat at 1.14 V at
       1.71 V while the range rows judged 1.2 V and the model took fixed
       presets of 0.5, 0.85 and 1.2 V. At fs and -40 C band 3 counted 61
       of 64 at vpreset_high, so N = 16 would end in a calibration failure
       that the loop could have locked.
     - blocker
     - The tuning, duty, pump, integral pump, proportional pump and
       standby exit decks read the taps of their own pll_bias by an
       operating point and work between them. The model's window and
       presets, and so the band search's mid preset and reach count, come
       from the tuning_curve deck's taps at the corner (0a38118). In DC
       sweeps by hand the integral pump's compliance reaches beyond the
       taps at every corner (Architecture, Frequency plan), so the taps
       bound the window.
     - Logic case cold_lock_n16_fs_cold runs the cold lock at N = 16 on
       the fs_cold corner set with its measured presets, and requires lock
       in the expected band with no calibration failure and the output
       within 0.1 %. It refuses a set that is missing or holds the
       constant presets. With the stamped fs_cold set it passed in the
       clean-clone CI run at 4c3f492 (28 cases, none failed). Partly
       covered: no deck prints the integral
       pump's compliance, which rests on the hand sweeps.
   * - BR3
     - Supply pushing at the top of band 3 reached 329 MHz/V at ss, -40 C,
       where the core is out of headroom, and 10 mV of ripple at 10 MHz
       would give about 87 ps of peak phase error there. Nothing printed
       the supply gain.
     - major
     - The tuning bench finds the 600 MHz lock point in the band that the
       search keeps for N = 16 and steps vdd 50 mV either way with vctrl
       held, which gives supply_gain_mhz_per_v (d9d6227). The model bench
       measures the supply transfer at that lock point under the stated
       ripple from 1 to 50 MHz at every corner and takes it through the
       sampled loop (row ripple_jitter, own), make ripple-low adds 0.1 and
       0.3 MHz, and the ripple loop bench holds the model against the
       closed loop on transistors at tt (row ripple_agreement). A regulator
       for the oscillator and transconductor was designed and run in three
       forms, and none fits the core's headroom at 1.71 V (Architecture,
       Supply). Headroom at 1.71 V and the supply rejection are open.
     - Tuning bench at e0177d9: 89, 41, 75, 114 and 35 MHz/V at tt,
       ss_hot, ff_cold, fs_cold and sf_hot, and 302 and 415 MHz/V at ss and
       sf at -40 C and 1.71 V (Block bench records, Oscillator tuning).
       tests/test_window_decks.py checks the figure's slope and sign on a
       stand-in. Clean-clone CI run at 6d4aac8: periodic jitter under the
       stated ripple 277, 216, 164, 395 and 99 ps at tt, ss_hot, ff_cold,
       fs_cold and sf_hot, worst at 1 MHz (row ripple_jitter missed, on
       the pending list after three recorded attempts), and the model
       within 10.9 % of the closed loop on transistors at tt at 1 MHz (row
       ripple_agreement met). Open: the core is still short of headroom at
       1.71 V, and no supply rejection is built.
   * - BR4
     - The sign-off cost about 490 CPU-minutes and 97 minutes of a
       120-minute limit on 8 idle cores. The model bench had no minutes
       key, and in a loaded clean-clone run it timed out at every corner
       (565 CPU-minutes, 111 min).
     - blocker
     - .ci/run prints its wall time and the CPU minutes of its children,
       user plus system (fd288cf). CI runs the noise estimate at N = 16
       alone (``make noise-ratios`` gives the other ratios), the model
       bench runs its decks two at a time, longest first, and the block
       decks were shortened within recorded tolerances. The loop and ratio
       benches seed their tuning searches from the tuning table, and the
       loop bench runs only the four decks that its model needs. The
       halved tracking mirror is aimed at pulse_ratio_low on the
       proportional pump deck, the up source at finger width at
       integral_mismatch on the integral pump bench, and the loop, ratio
       and model benches have minutes = 80, 75 and 20, at least twice
       their longest measured wall time.
     - Model bench at ab9fc65: 731 to 756 CPU-seconds a corner, against
       1509 to 1635 s with the noise at five ratios (Loop model, CPU
       time). On patched copies the faults gave ratio_to_alpha_min 0.496
       and 0.515 at tt and ss_hot (c824d84) and mismatch_max_pct 94.9 to
       108.3 % at five corners (e138156). Partly open: the loop bench's
       second step spends what its seeded search saves (1663 against
       1594 CPU-seconds at tt, fcb70b5 against 3a68599). The clean-clone CI
       run at 4c3f492 took 47.5 min of wall time and 285.8 CPU-minutes on
       8 cores, and its fault stage caught all three circuit and logic
       faults in 149 s. A second clean-clone run at 881ab35, with the same
       decks and the same figures, took 51.6 min and 317.0 CPU-minutes.
       Partly open: the 300 CPU-minute budget is met by one run and missed
       by the other, and on 2 cores the run would exceed 120 minutes
       (README, Sign-off).
   * - BR5
     - A ratio written in the last cycle of the wake state was lost,
       because the wake exit read search_needed one edge before the write
       set it. Locked at N = 10 with RATIO = 3 written four edges after
       standby cleared, the block reported lock with RATIO reading 3 while
       pll_core still divided by 10.
     - major
     - The wake exit goes to search_start when search_needed or
       ratio_written is high (a58dbb3).
     - Logic cases ratio_written_in_wake_1 to ratio_written_in_wake_4
       lock at N = 10 and write RATIO = 3 in each wake cycle in turn. Each
       checks that a search follows and that pll_core's ratio code moves
       to N = 14. All four passed in the logic bench at 064b29d (note A
       ratio written at the end of the wake state was lost).
   * - BR6
     - Three logic cases could not fail as named. synchroniser_near_edge
       never put a Gray change inside the aperture, counter_stray_state
       never set lost-lock and never reached its div_reset check, and
       reach_n8_tt repeated cold_lock_n8 far from any reach edge.
     - major
     - synchroniser_near_edge counts the ambiguous captures of the search
       and checks the Gray change's clearance in lock, and
       gray_change_in_aperture holds the change in the aperture in lock.
       Once armed, the lock detector holds the sum at exactly +1, so
       counter_stray_state (state 1011 at ratio 4) asserts lost-lock, the
       div_reset pulse and the relock. The reach cases scale the bands so
       that the kept band counts 63 at vpreset_low or 65 at vpreset_high,
       one count inside its reach, and below_band0_reach_flags (65.5 at
       vpreset_low) must flag.
     - In the logic bench at 064b29d synchroniser_near_edge passed with 6
       ambiguous captures in the search and Gray changes 12.97 ns clear in
       lock, and counter_stray_state, the three reach cases and
       below_band0_reach_flags passed. gray_change_in_aperture is a listed
       miss and failed as expected, with lost-lock 6 cycles after the
       move. A lock detector that judges counts alone cannot tell a count
       deferred by the synchroniser from a removed divided edge, so the
       case stays in and fails the bench if it ever passes (note A Gray
       change held in the synchroniser's aperture sets lost-lock). In lock
       the counter keeps the change 10.7 to 13.3 ns from the reference
       edge.
   * - BR7
     - The counter's release was untimed. The flow would accept div_reset,
       hold_n and pump_enable up to about 22 ns after the reference edge,
       while div_reset's fall moves the first divided edge one for one and
       the standby exit deck and the model assumed 0.3 ns. The gate-level
       run had no SDF, and the violation count left out antenna, slew,
       capacitance and fanout.
     - major
     - flow/pll_control.sdc bounds the three ports at 3 ns from ref_clk
       with set_max_delay, clock tree latency included, and
       flow/derated_timing.tcl prints each one's routed delay (2df4cea).
       The flow bench prints the release delays at both corners and counts
       antenna, slew, capacitance and fanout violations into flow_routing
       (064b29d). The standby exit deck and the per-cycle loop take the
       slow corner's 2.495 ns (1a4fd75).
     - Flow bench at 064b29d: release delays 2.495 ns at the slow corner
       (div_reset) and 0.867 ns at the fast one (pump_enable), 0.305 ns of
       slack against the bound in row flow_setup_slack, and no violation
       of any kind. The bench fails when a release delay is missing, does
       not parse or exceeds half a reference period, and
       tests/test_flow_bench.py checks the delays' known answer, the worst
       port in either order and each violation kind. Partly open: the
       gate-level run is still functional, on unit delays with no SDF
       (note The counter's release was not timed).
   * - BR8
     - No view builds the IP that the datasheet describes, because nothing
       connects pll_control to pll_core. The datasheet leaves out that the
       register interface is synchronous to the reference, that writes in
       the two cycles after reset are dropped unflagged, the state and code
       encodings, and that lock is qualified by calibration failure.
     - major
     - rtl/pll_top.sv (pll_control with the port view of the analog
       macro, rtl/pll_core.sv) and spice/pll_top.spice (pll_core with
       pll_control in ngspice's d_cosim, each code through the routed
       release delay of its pin and a driver). The datasheet gains the
       register interface, code encodings, lock definition, and power-up
       and standby sequences (doc/datasheet.py). views/ holds the
       behavioural model and the integration constraint file, and the
       layout script writes the oscillator's LEF abstract.
     - Partly covered. tests/test_top_level.py checks the two top levels'
       pins against each other and against the datasheet's pin table.
       benches/top_level_bench.py is built, but its deck stalls at its
       start, because the co-simulation shell's 33-bit output port is
       wider than the 32-bit word of ngspice's Icarus shim. Its relock
       rows are not in the configuration (signoff/pending top_level).
   * - BR9
     - The agreement figure could not see the integral path. The trace was
       divided by the 2 ns step itself and only the proportional gain was
       fitted, so a model with twice the true integral gain read 11.8 %.
       The step only delayed the reference, at ss_hot before the loop had
       settled, and the model took the pulse ratio at mid window.
     - major
     - The loop bench delays the reference by 2 ns after 30 cycles and
       advances it again 40 cycles later, and fits both gains, the static
       offset and the starting charge to each record (1234bfe, 038ad28).
       agreement_pct is the worst of trace_pct (against the loop's largest
       one-cycle correction), proportional_pct and integral_pct, and the
       bench prints the phase margin of the transistors' fitted gains
       beside the model's. The model takes the pulse ratio at each
       operating point's input current (eb88b6e).
     - tests/test_loop_bench.py test_a_model_with_a_wrong_integral_gain_fails_the_row
       (twice and half the integral gain) and tests/test_agreement.py
       test_a_wrong_integral_gain_fails_on_every_part. Loop bench at
       fcb70b5 (tt, ss_hot) and 038ad28 (ff_cold): integral gains within
       1.6 %, transistor phase margin 65.5, 69.4 and 63.5 degrees against
       the model's 67.6, 71.3 and 65.1. Open: agreement_pct read 17.9,
       23.9 and 17.0 %, set by trace_pct with the model's proportional gain
       10.7, 14.1 and 8.8 % high, so model_agreement failed at ss_hot.
       At ss_hot it read 35.5 % at 146c25e and 24.8 % at 663fd7e, with the
       integral gains within 0.4 %. benches/kick_study.py found the cause
       on transistors: the proportional pump delivers 5 to 16 % less
       charge than Ip w on lone pulses of 0.3 to 2 ns, while the
       oscillator answers its charge at the static Kinc within 4 %. The
       row is listed in signoff/pending after these three attempts (note
       Model proportional gain above the transistors').
   * - BR10
     - The relock figure was the wake latency plus the restart. The model
       used none of the standby exit deck's vctrl step as hold_n and
       pump_enable rise, the step across the first comparison or the
       restart's frequency offset, and took its restart curve against the
       restarted frequency. With the three terms the worst error after
       release at ss_hot moved from -0.29 % to -0.80 % of the 1 % limit.
     - major
     - Built by later work. The per-cycle loop now takes every code
       2.495 ns after its edge, places the first divided edge at the
       deck's first_comparison_ps and scales the frequency by the deck's
       restart curve after osc_enable. It carries vctrl_step_mv in the
       parameter set (first_vctrl_step_v) without applying it, reads
       neither vctrl_gate_step_mv nor restart_offset_pct, and still takes
       the restart curve against the restarted frequency. The integral
       pump now parks its output node on its dummy while the gate to Ci is
       open (663fd7e). In the standby exit deck at ss_hot, run by the model
       bench at 4b4b640 (make corner-cases), vctrl then moves -1.22 mV as hold_n and
       pump_enable rise (vctrl_gate_step_mv, -6.85 mV at the review) and
       +0.83 mV across the first comparison (-4.68 mV in the corner set
       before it), see note Integral pump's output node floating while the
       gate is open.
     - The per-cycle loop's relock (cycle_loop.relock) applies the gate
       step, the first comparison's time and vctrl step and the restart
       offset against the locked frequency, and row relock reads the
       worst of the five ratios (model bench). Model bench by hand at
       ss_hot and tt on the branch of this change: 0.24 us before and
       after at every ratio, because the measured terms (-1.22 and
       +0.83 mV at ss_hot) are several times smaller than at the review
       (note Relock without the standby exit's measured terms). Tests give
       each term a known case. The top-level transistor relock is not run
       (BR8).
   * - BR11
     - The logic bench, whose rows gate CI, read committed corner sets
       that carried no stamp of what made them, and they were already
       stale (a first-comparison step of -3.56 mV in the ss_hot set
       against -3.03 mV measured).
     - major
     - ``python -m model.parameters`` stamps each set with the commit,
       whether any stamped file differed from it, and a sha256 over every
       tracked file under spice/, benches/ and layout/, and refuses a run
       that started before the newest of those files was written
       (5da5b5b). ``make corner-cases`` writes the sets of all five
       corners.
     - tests/test_corner_sets.py fails for any of the five corners whose
       set is missing, carries no stamp, was not written by ``make
       corner-cases`` or whose hash differs from that of the present
       sources. Every change to a circuit, a deck or the layout therefore
       calls for new sets.
   * - BR12
     - The jitter estimate fixed the proportional pump at alpha code 1 and
       the overlap at 300 ps, while N = 16 runs alpha code 2 and the
       overlap is measured at each corner (about 180 ps at tt). The
       printed figure did not state that the reference is noiseless and
       the divider is taken as eight receiver stages.
     - minor
     - The noise estimate runs at N = 16 with the proportional pump at
       that ratio's register default alpha code and the overlap that the
       detector deck measures at the corner. The bench prints
       jitter_alpha_code and jitter_overlap_ps, and a note beside jitter_ps
       that states both and the reference and divider assumptions
       (df83c32).
     - tests/test_model_bench.py
       test_jitter_note_names_the_code_overlap_and_reference, and
       tests/test_noise.py test_frozen_deck_sets_the_alpha_code and
       test_assumptions_name_the_reference_and_divider. Bench model at
       sf_hot at ab9fc65 gave 7.57 ps in band 2 at an overlap of 170 ps
       (Loop model, Corners fs_cold and sf_hot).
