Design review
=============

The plan was reviewed against the specification before design work began,
by hand calculation with kit data and no simulation. A second reading of the
plan added cases R1 to R5. Each finding below was taken into the design. The
last column names the test or run that covers it, or the part that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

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
     - Not yet covered. The logic bench will hold the cases.
   * - DR2
     - In lock the Gray count changes inside the synchronisers' aperture,
       so increments read 0 or 2 and a good lock reports slips.
     - major
     - The Gray count advances on the falling edge of fb, at least 10 ns
       from the reference edge in lock.
     - The counter advances on the falling edge of fb (divider bench).
       The synchroniser case waits for the logic bench.
   * - DR3
     - Kit reset flip-flops give an up/down overlap of 0.7 to 0.85 ns at
       ss_hot, so the spur and static offset miss.
     - major
     - Transistor-level resettable flip-flops, overlap 100 to 300 ps at
       every corner.
     - Detector bench, overlap 183 ps at tt (block bench records). The
       corners and the pump bench are not yet in CI.
   * - DR4
     - A kit buffer on ref has a slope-dependent delay, so the ref-to-fb
       skew reaches 0.25 to 0.44 ns at ss_hot.
     - major
     - Identical slope-insensitive receivers on ref and fb.
     - Detector bench, skew at most 8.2 ps for edges up to 1 ns at tt
       (block bench records).
   * - DR5
     - The fixed current mirrored up from a small bias branch keeps its
       relative noise, about 35 ps of jitter alone.
     - blocker
     - A 50 kHz RC filter on the fixed-current mirror gate, shorted by
       fast_settle during the bias wait.
     - Transconductor bench prints the fixed current's relative noise at
       1 MHz. The oscillator's own input mirror measured 3.8e-15 /Hz in a
       hand run at tt, over the 5e-16 budget, and is still open. The
       model's noise table is not yet built.
   * - DR6
     - Long loads give a swing gain G near 10, so load flicker alone gives
       about 14 ps.
     - major
     - Loads short enough that lambda Vsw is at least 0.5.
     - Not yet covered. A hand run at tt gave G = 0.58. The model's
       characterisation will print it at each corner.
   * - DR7
     - The loop deck holds 420 to 490 MOSFETs and overruns 30 minutes a
       corner.
     - major
     - At most 350 MOSFETs, a 1.5 us run, minutes = 45.
     - Loop bench prints loop_mosfets (335). A 100 ns slice was timed
       before the first full run (closed-loop bench, CPU time).
   * - DR8
     - The plan's bandwidth left out the half-period delay. The sampled
       loop gives 2.2 MHz at alpha = 4/16.
     - major
     - Kinc/Kavg 0.85 to 1.15, alpha above 4/16 only where the model allows.
     - Not yet covered. The model will sweep every ratio, band and corner.
   * - DR9
     - Reference edges during standby accumulate into a false lost-lock.
     - major
     - The lock accumulator is held clear from standby entry until the
       first divided edge after release.
     - Not yet covered. The logic bench will hold the case.
   * - DR10
     - A short bias wait and a slow preset make band 0's first count low.
     - minor
     - 48-cycle bias wait with fast_settle, preset levels under 2 kohm.
     - Bias bench prints the preset source impedance (at most 1.76 kohm
       over the corners and crossings). The power-up run of bias and
       integral pump at ss_hot and ff_cold is not yet done.
   * - DR11
     - At vctrl = 1.2 V and 1.71 V the hold gate's NMOS is off, so a small
       gate pushes the integral pump out of compliance.
     - minor
     - The gate stays under 5 kohm over the window at ss_hot.
     - Integral pump bench, pump current across the window at tt, at
       least 8.17 uA at icode 3 and a gate of 0.69 kohm (block bench
       records). ss_hot is not yet recorded.
   * - DR12
     - The spur budget's fixed charge limit already failed at tt.
     - minor
     - The spur is budgeted as alpha f (offset + mismatch overlap + skew).
     - Not yet covered. The pump bench will print the terms.
   * - R1
     - A constant-gm fixed current is proportional to absolute
       temperature, so with high R and C at -40 C band 3 tops out below
       600 MHz and with low R and C at 125 C band 0 bottoms out above
       300 MHz. The signed corners cancel and hide it.
     - major
     - A complementary share makes the fixed current flat over
       temperature. The tuning bench then still missed both crossings,
       because the oscillator itself runs about 31 % faster at 125 C than
       at -40 C. The fixed current now falls with temperature and is lower
       at ff than at ss, which holds the frequency window.
     - Tuning bench at both crossings, as rows range_high_cold,
       range_low_hot and band_overlap_crossings of signoff/pll.toml.
   * - R2
     - After standby with vctrl near the rail the prescaler can stop, and
       with the accumulator held clear until a divided edge the logic
       reports lock with no clock.
     - major
     - Release the accumulator a fixed number of reference cycles after
       the counter, edge or not.
     - Not yet covered. The logic bench will hold a case with no divided
       clock after standby.
   * - R3
     - Switching the fixed current at its filtered gate or its drain
       makes the restart take over 10 us, and the model assumed four
       cycles.
     - major
     - The transconductor steers its outputs into a dump in standby, so
       the filtered gate never moves.
     - Standby exit bench at tt, restart within 1 % in 5.4 ns (block bench
       records). The corners and the model's restart curve are not yet
       done.
   * - R4
     - A ratio change pulls in without a slip, so no band search runs and
       the loop can sit at a band edge, or never lock from 8 to 16.
     - major
     - Every ratio change starts a band search.
     - Not yet covered. The logic bench will hold the 12 to 14 and 8 to
       16 changes.
   * - R5
     - Normalising the agreement by the imposed step lets a proportional
       gain wrong by more than half pass.
     - major
     - Fit the per-cycle proportional gain from both responses and report
       the larger relative difference.
     - Not yet covered. The model's comparison will print it.
