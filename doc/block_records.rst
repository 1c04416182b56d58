Block bench records
===================

The design review asked for three block runs before the corners are closed.
Each figure below is printed by the named bench of signoff/pll.toml, run by
``make deck BENCH=name CORNER=tt`` (signoff sim) on the schematic at tt.
These benches carry no row, so CI does not run them. The corners and the
mismatch samples of these benches are not recorded here.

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

Standby exit
------------

Bench standby_exit (second review, case R3): pll_bias, pll_transconductor
and pll_oscillator in band 3 at vctrl = 1 V, enable low for some
microseconds and then high. The oscillator has its l = 2 input mirror,
whose larger gate area slows the restart, as the note Noise of the input
and load-gate mirrors describes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - restart_ns (enable edge to a period within 1 % of final)
     - 33.0
   * - iosc_error_pct (107 ns after the enable edge)
     - -0.010
   * - gate_shift_mv (filtered fixed-current gate, across standby)
     - 0.028
   * - f_final_mhz
     - 835.1
