Block bench records
===================

The design review asked for three block runs before the corners are closed.
Each figure below is printed by the named bench of signoff/pll.toml, run by
``make deck BENCH=name CORNER=tt`` (signoff sim) on the schematic at tt.
These benches carry no row, so CI does not run them. Corners, crossings
and mismatch samples are recorded only where a section gives them.

Detector
--------

Bench detector (design review DR3 and DR4): pll_detector with its outputs
loaded by 25 fF and 8 fF of wire, ref from 50 ohm with edges of 0.1 to 2 ns
(10 to 90 %), and fb from a CMOS inverter whose 50 % crossing coincides with
that of ref.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - overlap_ps (up and dn both high)
     - 183.1
   * - skew_ps_0p1, 0p25, 0p5, 1 (ref minus fb at the flip-flop clocks)
     - -5.1, 4.4, 8.2, -0.1
   * - skew_ps_2 (2 ns edge, beyond the 1 ns condition)
     - -40.2
   * - skew_max_ps (edges up to 1 ns)
     - 8.2
   * - net_up_ps_plus20, net_up_ps_minus20
     - 12.7, -30.4
   * - complement_skew_ps
     - 5.7

Integral pump
-------------

Bench integral_pump (design review DR11): pll_bias and pll_integral_pump at
icode 3, vctrl forced across the window behind the hold gate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - i_up_0p5_ua, i_up_1p2_ua, i_up_min_ua
     - 8.31, 8.27, 8.27
   * - i_dn_0p5_ua, i_dn_1p2_ua, i_dn_min_ua
     - 8.17, 8.34, 8.17
   * - mismatch_top_pct
     - -0.83
   * - r_gate_max_kohm (hold gate over the window)
     - 0.69
   * - leak_max_na
     - 0.004
   * - i_code0_ua to i_code7_ua
     - 2.09, 4.16, 6.23, 8.30, 10.35, 12.41, 14.46, 16.51

Divider
-------

Bench divider (design review FL3 and DR2): five pll_prescaler and
pll_counter pairs at ratios 0 to 4, clocked at 1.1 GHz (550 MHz into the
counter) from 100 ps edges behind 50 ohm and an inverter pair like the
buffer's output stage. fb drives a copy of the detector's fb receiver and
20 fF, each Gray bit 25 fF. Three more pairs are never reset and start by
.ic in stray states of the earlier counter: 0100 and 1011 at ratio 2 and
1011 at ratio 4. On their way back these runs pass through all twelve stray
states (four at ratio 2, eight at ratio 4), and each state is credited with
the counter clocks from its visit to the return. Run by ``signoff sim
signoff/pll.toml divider --corner X`` on the schematic, the crossings with
``--at temp=-40`` and ``--at temp=125 --at vdd=1.71``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_hot, -40 C
     - ff_cold, 125 C, 1.71 V
   * - divide_ratio0 to 4
     - 8, 10, 12, 14, 16
     - 8, 10, 12, 14, 16
     - 8, 10, 12, 14, 16
     - 8, 10, 12, 14, 16
     - 8, 10, 12, 14, 16
   * - fb_high_cycles, ratio 0 and 4 (counter clocks)
     - 2.028, 4.029
     - 2.021, 4.023
     - 2.020, 4.021
     - 2.040, 4.041
     - 2.028, 4.030
   * - release_to_fb_cycles0 to 4 (input edges)
     - 8 to 16
     - 8 to 16
     - 8 to 16
     - 8 to 16
     - 8 to 16
   * - gray_errors, every ratio
     - 0
     - 0
     - 0
     - 0
     - 0
   * - gray_delay_max_ps (fb fall to the Gray bit)
     - 493
     - 708
     - 374
     - 741
     - 408
   * - divider_power_uw (ratio 4 at 1.1 GHz)
     - 132
     - 122
     - 143
     - 116
     - 127
   * - stray_never_returned, stray_missing, stray_start_errors
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - CPU time of the run (s)
     - 264
     - 296
     - 289
     - 271
     - 273

release_to_fb_cycles equals N at every ratio, so the first fb rise after
release comes on the Nth oscillator edge. fb is high for floor(M/2) counter
clocks and 20 to 41 ps more, the difference between the counter's rising
and falling delays. In lock fb falls floor(M/2)/M of a reference period
after the reference edge (10.7 ns at N = 10, 13.3 ns at N = 16), and the
Gray count follows at most 0.74 ns later, so it changes at least 10.7 ns
from either reference edge.

The counter clocks to return were the same at every corner and crossing
and equal those of model/counter.py:

.. list-table::
   :header-rows: 1

   * - Stray state (q0 to q3)
     - ratio 2
     - ratio 4
   * - 0010
     - on the cycle
     - 6
   * - 0100
     - 4
     - 4
   * - 0101
     - 2
     - 7
   * - 0110
     - on the cycle
     - 1
   * - 1001
     - on the cycle
     - 5
   * - 1010
     - 3
     - 3
   * - 1011
     - 3
     - 8
   * - 1101
     - on the cycle
     - 2

Standby exit
------------

Bench standby_exit (design review FL4 and R3): pll_core at N = 16, alpha
code 1, icode 3, band 3 (band 2 where 600 MHz lies below band 3's window, as
at ff_cold). Every control and code input is driven by an inverter from a
pwl or a level, with its edge 0.3 ns after the launching reference edge; the
reference has 0.5 ns edges (10 to 90 %) behind 50 ohm. The deck makes four
kinds of run in one ngspice session:

1. Tuning runs with the pumps off find the band and vctrl for 600 MHz
   within 0.25 % by a secant search of at most six runs, reading eight
   periods from 58 ns after osc_enable.
2. A lock-like run places the reference edges on the fb rises of the last
   tuning run, turns hold_n and pump_enable on at the falling reference
   edge before the first, compares three edges and enters standby on the
   fourth.
3. A standby run of 3 us starts from the standby operating point with the
   vctrl that the lock-like run left, and gives the droop rate.
4. The exit run starts from the standby operating point with the vctrl that
   the standby run left. osc_enable rises on reference edge k0, div_reset
   falls on k0 + 4, and hold_n and pump_enable rise on the falling edge
   after it. The run ends 5 ns after the reference edge of the second
   comparison.

Runs 3 and 4 start from an operating point, so every node other than vctrl
is at its standby value, which stands for a long standby. The droop over
50 us is the standby run's rate times 50 us. Run by ``signoff sim
signoff/pll.toml standby_exit --corner X`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band, vctrl_lock_v
     - 3, 0.658
     - 3, 0.858
     - 2, 0.747
   * - tuned_frequency_mhz, f_lock_mhz
     - 601.1, 599.8
     - 600.1, 596.9
     - 600.1, 604.4
   * - lock_phase_ps (mean of the three lock-like comparisons)
     - 217
     - 558
     - -7
   * - vctrl_entry_step_mv
     - -0.97
     - -0.02
     - -1.52
   * - vctrl_droop_rate_uv_us, vctrl_droop_50us_mv
     - 0.1, 0.005
     - -16.3, -0.82
     - 0.1, 0.005
   * - vctrl_standby_change_mv (lock-like end to the exit's hold_n rise)
     - -0.97
     - -0.08
     - -1.52
   * - restart_ns (osc_enable to the period after which all are within 1 %)
     - 28.7
     - 54.1
     - 53.8
   * - f_final_mhz (restarted oscillator before the release)
     - 602.6
     - 597.1
     - 606.4
   * - release_delay_ps (reference edge k0 + 4 to div_reset at vdd/2)
     - 259
     - 276
     - 249
   * - release_to_clock_ps (release to the next clk_out rise)
     - 652
     - 1640
     - 285
   * - first_comparison_ps (fb minus ref at the detector inputs)
     - -371
     - 965
     - -1047
   * - up_width_ps, dn_width_ps at the first comparison
     - 185, 567
     - 1173, 220
     - 145, 1192
   * - vctrl_gate_step_mv (hold_n and pump_enable rising)
     - 2.84
     - -6.68
     - 2.82
   * - vctrl_step_mv (across the first comparison)
     - -0.13
     - -0.73
     - -0.89
   * - second_comparison_ps
     - -539
     - 837
     - -1105
   * - tuning runs, CPU time of the run (s)
     - 4, 177
     - 3, 240
     - 6, 321

The first comparison depends on where the release falls in the oscillator
cycle. A release that falls later in the cycle, so that the next clk_out
rise comes too soon for the prescaler, moves the first fb rise one
oscillator period (1667 ps) later. Taking the shortest release_to_clock_ps
that the prescaler accepts as 0.1 ns (an estimate, not swept), the runs
above place the first comparison between about -0.9 and +0.7 ns at tt,
between -0.6 and +1.1 ns at ss_hot and between -1.2 and +0.4 ns at
ff_cold, within one oscillator period of the reference edge. At ss_hot the
step that hold_n and pump_enable make on vctrl (-6.7 mV) is nine times
that of the first comparison.

The restart curve for the model is the relative frequency error of the
oscillator period that ends at each time after osc_enable, against
f_final_mhz:

.. list-table::
   :header-rows: 1

   * - K
     - tt (ns, %)
     - ss_hot (ns, %)
     - ff_cold (ns, %)
   * - 0
     - 17.02, -26.63
     - 18.80, -43.53
     - 12.48, -22.31
   * - 1
     - 19.12, -14.34
     - 21.42, -26.57
     - 14.46, -10.76
   * - 2
     - 22.78, -4.83
     - 25.55, -12.49
     - 18.00, -3.12
   * - 3
     - 26.20, -1.79
     - 29.25, -6.90
     - 21.36, -2.01
   * - 4
     - 29.57, -0.80
     - 32.79, -4.26
     - 24.68, 0.35
   * - 5
     - 36.24, -0.40
     - 39.69, -1.96
     - 31.34, -1.50
   * - 6
     - 42.90, -0.28
     - 46.49, -1.22
     - 38.03, -1.42
   * - 7
     - 56.23, -0.34
     - 60.01, -0.75
     - 51.28, 0.54

The earlier record of this bench (bias, transconductor and oscillator
alone at vctrl = 1 V, 811 MHz) gave a restart of 5.39 ns at tt. With the
buffer, the dividers and the rest of pll_core at 600 MHz, and the present
oscillator, the first period after osc_enable ends 12 to 19 ns later and
runs 22 to 44 % slow, and the oscillator stays within 1 % only after 29 ns
at tt and 54 ns at ss_hot and ff_cold. At ff_cold single periods still
wander by 1.5 % up to 40 ns. The tuning runs read eight periods and find a
frequency that differs from the lock-like run's by up to 0.7 %, which
stays an open point of the bench.

Duty cycle
----------

Bench duty carries the row duty_cycle and runs in CI with ten mismatch
samples at each corner. It holds bias, transconductor, oscillator and
buffer, with the prescaler and 20 fF for the counter's clock input as the
buffer's load and 50 fF on clk_out. A search of at most six runs, stepping
along the secant through the window bottom and middle, puts clk_out within
1 % of 600 MHz (band 3, or band 2 where 600 MHz lies below band 3's
window), and the duty cycle is read at vdd/2 over 20 whole periods of the
last run. Run by ``signoff sim -j 2 signoff/pll.toml duty
--corner X`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - duty_pct, ten samples
     - 48.84 to 50.88
     - 48.12 to 50.42
     - 49.55 to 51.17
   * - band
     - 3
     - 3
     - 2
   * - CPU time of one sample (s)
     - 23
     - 10 to 17
     - 20 to 33

Buffer at the crossings
-----------------------

Bench buffer (pll_buffer behind pll_oscillator at 600 MHz, into the
prescaler and clk_out) at the two crossings, by ``signoff sim
signoff/pll.toml buffer --corner ss_hot --at temp=-40`` and ``--corner
ff_cold --at temp=125 --at vdd=1.71``, on the schematic. Each run took
about 26 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot, -40 C
     - ff_cold, 125 C, 1.71 V
   * - frequency_mhz
     - 597.7
     - 602.4
   * - duty_pct
     - 50.69
     - 50.46
   * - delay_ps
     - 366
     - 284
   * - power_mw
     - 0.78
     - 1.14
   * - standby_current_ua
     - 0.0001
     - 3.10
