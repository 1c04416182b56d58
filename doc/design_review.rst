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
     - Detector deck, overlap at tt. The corners and the pump bench are
       not yet run.
   * - DR4
     - A kit buffer on ref has a slope-dependent delay, so the ref-to-fb
       skew reaches 0.25 to 0.44 ns at ss_hot.
     - major
     - Identical slope-insensitive receivers on ref and fb.
     - Detector deck, skew for reference edges of 0.1 to 2 ns at tt.
   * - DR5
     - The fixed current mirrored up from a small bias branch keeps its
       relative noise, about 35 ps of jitter alone.
     - blocker
     - A 50 kHz RC filter on the fixed-current mirror gate, shorted by
       fast_settle during the bias wait.
     - Transconductor noise run at tt. The model's noise table is not yet
       built.
   * - DR6
     - Long loads give a swing gain G near 10, so load flicker alone gives
       about 14 ps.
     - major
     - Loads short enough that lambda Vsw is at least 0.5.
     - G from a 1 % load step at tt, recorded with the oscillator. The
       model's characterisation will print it at each corner.
   * - DR7
     - The loop deck holds 420 to 490 MOSFETs and overruns 30 minutes a
       corner.
     - major
     - At most 350 MOSFETs, a 1.5 us run, minutes = 45.
     - Loop bench prints loop_mosfets. A 100 ns slice was timed first.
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
     - Bias bench prints the preset source impedance. The power-up run at
       ss_hot and ff_cold is not yet done.
   * - DR11
     - At vctrl = 1.2 V and 1.71 V the hold gate's NMOS is off, so a small
       gate pushes the integral pump out of compliance.
     - minor
     - The gate stays under 5 kohm over the window at ss_hot.
     - Integral pump deck, pump current across the window at tt.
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
       temperature.
     - Tuning bench at the two crossings, as rows of the project's own
       configuration.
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
     - Standby exit run at tt. The corners and the model's restart curve
       are not yet done.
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
