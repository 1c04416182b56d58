Closed-loop bench
=================

The loop bench (model/loop_bench.py, bench loop of signoff/pll.toml) runs
pll_core with every leaf block as transistors at one corner. It reads the
corner's models and the leaf netlists that signoff writes, and works in the
run folder that signoff gives it.

Sequence
--------

The codes are fixed logic levels: N = 16 (ratio 4), alpha code 1 (4/16),
icode 3 (8 uA), hold_n high, preset off, fast_settle low. The band is 3
unless 600 MHz lies below band 3's window at the corner, as at ff_cold,
where band 2 is used because the band search would choose it. osc_enable
rises at 2 ns and div_reset falls at 12 ns. The reference comes from a
pulse source with 0.625 ns ramps (0.5 ns from 10 to 90 %) through 50 ohm,
and clk_out drives 50 fF.

1. Tuning runs find the band and the locked control voltage. Each run
   presets vctrl by .ic, holds the detector and pumps off and measures
   clk_out from 60 to 130 ns. A run at the window bottom (0.5 V) picks the
   band, and a secant search from there and the window middle stops within
   200 ppm of 600 MHz. It fails after seven runs or when the voltage leaves
   the window.
2. The loop run presets vctrl to that value, turns the pumps on from the
   start, and places the first reference edge 2 ns after the first divided
   edge of the last tuning run. It runs for 1.5 us after that edge.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - phase_wander_ps
     - Peak-to-peak of fb minus ref, rising edges at vdd/2 on the detector's
       inputs, over the last 10 reference cycles
   * - frequency_error_ppm
     - Magnitude of the mean clk_out frequency over the last 10 reference
       cycles against 16 fref (frequency_offset_ppm keeps the sign)
   * - power_mw
     - Mean power from the vdd source over the same cycles
   * - initial_phase_ps
     - fb minus ref at the first reference edge
   * - band, vctrl_lock_v
     - The band and preset found by the tuning runs
   * - loop_mosfets
     - MOSFETs in pll_core, counted through the hierarchy

Every missing edge, short run or ngspice error makes the bench exit
non-zero. The per-cycle phase error and vctrl go to loop_cycles.csv in the
run folder, which make lock-plot draws as doc/lock_transient.png.

The maximum time step is 10 ps, about 170 points a cycle at 600 MHz. At
33 ps (50 points a cycle) the oscillator's period varied 0.19 % from cycle
to cycle and its frequency read 0.8 % high, against 0.07 % at 10 ps, in
tuning runs of the same deck at tt.

CPU time
--------

Before the first full run a 100 ns slice of the transistor deck at tt
(332 MOSFETs) was timed. The machine's session build of ngspice 45 took
11.9 s of CPU and the stock build, which CI runs, 53.9 s. Extrapolated to
the 1.6 us of the loop run, that is 3.2 and 14.4 minutes. The whole bench
at tt, four tuning runs and the loop run, then took 3.6 and 15.5 minutes of
CPU, with equal figures from both builds.

A whole run of .ci/run on a clean clone with the stock build and an empty
HOME took 21.3 minutes of wall time and 68.4 minutes of CPU. Its sign-off
step ran the loop bench at the three corners in parallel and took 1262 s,
and printed the same figures as the session build.
