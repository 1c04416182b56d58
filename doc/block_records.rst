Block bench records
===================

Each figure below is printed by the named bench of signoff/pll.toml and was
run with signoff sim on the schematic, by ``make deck BENCH=name CORNER=...``
or with ``--at`` for the crossings. The crossings are the slow corner at
-40 C (``--corner ss_hot --at temp=-40``) and the fast corner at 125 C and
1.71 V (``--corner ff_cold --at temp=125 --at vdd=1.71``). Only the pump
bench carries rows, so CI runs none of the others. Block benches ran without
mismatch. CPU times are for one run with the stock ngspice, model loading
included.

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
     - ss_hot
     - ff_cold
     - ss, -40 C
     - ff, 1.71 V, 125 C
   * - overlap_ps (up and dn both high)
     - 183.1
     - 233.0
     - 147.2
     - 233.8
     - 182.6
   * - skew_max_ps (ref minus fb at the flip-flop clocks, edges up to 1 ns)
     - 8.2
     - 13.2
     - 15.0
     - 39.8
     - 6.9
   * - skew_ps_2 (2 ns edge, beyond the 1 ns condition)
     - -40.2
     - -22.6
     - -65.5
     - 48.6
     - -54.2
   * - complement_skew_ps
     - 5.7
     - 7.8
     - 4.5
     - 4.5
     - 8.8
   * - net_up_ps_plus20, net_up_ps_minus20
     - 12.7, -30.4
     - 6.8, -36.6
     - 20.9, -22.3
     - -1.4, -43.8
     - 15.3, -28.7
   * - CPU (s)
     - 46
     - 55
     - 54
     - 54
     - 45

The overlap stays within 100 to 300 ps and the skew within 60 ps at the
corners and both crossings. The crossing cases are not rows.

Integral pump
-------------

Bench integral_pump (design review DR11 and FL2). A static copy of
pll_integral_pump with its own pll_bias is driven by sources, with vctrl
forced behind the hold gate and the transconductor on vctrl. A pulsed copy,
also with its own bias, is driven by pll_detector whose ref and fb come from
identical 50 ohm sources, so up and dn are equal pulses of the overlap width
every reference period. Its net charge is the current into the source that
holds vctrl, integrated over the second period, at vctrl 0.5 and 1.2 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, -40 C
     - ff, 1.71 V, 125 C
   * - i_up_min_ua, i_dn_min_ua (icode 3 across the window)
     - 8.27, 8.18
     - 7.53, 7.48
     - 9.26, 9.12
     - 7.03, 6.91
     - 9.91, 9.86
   * - r_gate_max_kohm (hold gate over the window)
     - 0.69
     - 0.94
     - 0.45
     - 2.23
     - 0.61
   * - i_up_code0_ua, i_dn_code0_ua
     - 2.09, 2.13
     - 1.90, 1.94
     - 2.34, 2.39
     - 1.77, 1.80
     - 2.51, 2.56
   * - i_up_code7_ua, i_dn_code7_ua
     - 16.52, 16.52
     - 15.08, 15.07
     - 18.44, 18.44
     - 14.07, 14.02
     - 19.77, 19.79
   * - net_charge_code0_low_fc, _high_fc
     - -0.100, -0.015
     - -0.140, 0.037
     - -0.089, 0.006
     - -0.024, -0.115
     - -0.102, 0.062
   * - net_charge_code3_low_fc, _high_fc
     - -0.130, 0.052
     - -0.221, 0.079
     - -0.086, 0.053
     - -0.053, 0.014
     - -0.113, 0.132
   * - net_charge_code7_low_fc, _high_fc
     - -0.093, 0.115
     - -0.208, 0.086
     - -0.027, 0.113
     - -0.029, 0.091
     - -0.056, 0.170
   * - ci_pf (vctrl with the transconductor gate)
     - 10.51
     - 11.76
     - 9.32
     - 11.74
     - 9.33
   * - leak_hold_na (standby, mid window, positive charges Ci)
     - 0.0001
     - -0.188
     - 0.0004
     - 0.00002
     - -0.230
   * - leak_max_na (hold_n low, over the window)
     - 0.004
     - 0.266
     - 0.003
     - 0.004
     - 0.299
   * - r_preset_mid_kohm (switch alone)
     - 1.07
     - 1.24
     - 0.84
     - 2.34
     - 0.84
   * - CPU (s)
     - 141
     - 137
     - 163
     - 140
     - 117

The bench prints every code from 0 to 7. The net charge includes the part
(i_up - i_dn) times the overlap, which the DC currents give. At icode 3
the net charge corresponds to -29 to +13 ps of offset over the corners and
crossings, and at icode 0 to -74 to +25 ps, both largest at the window ends.
The bench takes over a minute because every analysis of the two bias copies
needs gmin stepping.

Proportional pump
-----------------

Bench proportional_pump (design review FL5): pll_bias, pll_transconductor,
pll_oscillator in band 3, running, with pll_buffer as its load, and the pump
between itrack and the oscillator's own input, as in pll_core. One
pll_detector drives up and dn with ref and fb from 50 ohm sources: the edges
coincide, then ref leads by 200 ps, then lags by 200 ps, 22 ns apart. The
pulse currents are the extra charge of the longer pulse over its extra width
at the detector pins, and raised-cosine windows of 3 ns remove the
oscillator's ripple from each charge. Each window point (vctrl 0.5, 0.85 and
1.2 V) and alpha code is a run of its own. The ratio is the mean of the up
and down pulse currents over iosc, and the skew is the charge of coincident
edges over the pulse current, less the part that the mismatch explains.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, -40 C
     - ff, 1.71 V, 125 C
   * - ratio_alpha0 to 3, mid window
     - 0.196, 0.260, 0.320, 0.380
     - 0.198, 0.264, 0.327, 0.397
     - 0.188, 0.244, 0.298, 0.354
     - 0.190, 0.248, 0.313, 0.370
     - 0.191, 0.255, 0.321, 0.383
   * - ratio_alpha1_low, _high
     - 0.245, 0.258
     - 0.263, 0.265
     - 0.248, 0.242
     - 0.255, 0.247
     - 0.246, 0.264
   * - mismatch_alpha0 to 3 (%), mid window
     - 3.6, 0.1, 1.0, -1.4
     - 10.3, 7.8, 3.0, 4.1
     - 8.9, 7.6, 8.0, 0.8
     - 14.5, 10.3, 12.7, 11.3
     - 16.6, 13.0, 10.7, 8.6
   * - mismatch_worst_pct (window and codes)
     - 13.7
     - 10.3
     - 8.9
     - 14.5
     - 17.8
   * - skew_ps (alpha code 1, mid window), skew_worst_ps
     - -17.8, -53.1
     - -44.8, -54.8
     - -29.6, -30.5
     - -46.6, -56.6
     - -46.2, -58.6
   * - overlap_net_fc (alpha code 1, mid window)
     - -3.03
     - -3.57
     - -3.65
     - -3.70
     - -3.39
   * - dummy_swing_mv (2 ns pulses, alpha code 3)
     - 1390
     - 1049
     - 1659
     - 1171
     - 1342
   * - iosc_low_ma, iosc_high_ma
     - 0.446, 0.932
     - 0.335, 0.735
     - 0.556, 1.142
     - 0.513, 0.931
     - 0.338, 0.869
   * - CPU (s)
     - 171
     - 132
     - 146
     - 168
     - 177

The pump misses its budgets of 5 % and 10 ps on this bench at every corner
(see the failure notes on the proportional pump). The pump bench, whose
pulses repeat every reference period, finds a smaller mismatch of the
opposite sign at the lock point.

Bias
----

Bench bias (design review DR10): pll_bias from a 100 ns supply ramp, with
pll_transconductor and pll_integral_pump on their own ramped supply as the
users of iref_osc, iref_pump and the presets, and a diode load on iref_buf.
fast_settle is high for the 48-cycle bias wait. The middle preset is asked
for two cycles into the wait, as the sequencer does, and preset_settle_mv
is vctrl against vpreset_mid at cycle 56, the first count of band search.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, -40 C
     - ff, 1.71 V, 125 C
   * - startup_ns
     - 80.7
     - 120.0
     - 58.7
     - 93.4
     - 118.0
   * - iref_osc_ua, iref_pump_ua, iref_buf_ua
     - 49.8, 10.1, 50.2
     - 34.8, 9.2, 45.3
     - 64.0, 11.3, 56.1
     - 61.4, 8.9, 46.2
     - 30.8, 12.0, 56.7
   * - vpreset_low_v, _mid_v, _high_v
     - 0.500, 0.850, 1.200
     - 0.475, 0.807, 1.139
     - 0.525, 0.893, 1.261
     - 0.475, 0.807, 1.140
     - 0.475, 0.807, 1.139
   * - preset_mid_kohm (ladder tap)
     - 1.47
     - 1.76
     - 1.23
     - 1.59
     - 1.33
   * - preset_settle_mv (cycle 56)
     - 0.000
     - 0.000
     - 0.000
     - 0.052
     - 0.002
   * - power_mw (bias alone)
     - 0.71
     - 0.55
     - 0.91
     - 0.58
     - 0.73
   * - CPU (s)
     - 7
     - 6
     - 7
     - 5
     - 6

With the preset asked for only at the start of band search, the same bench
left 13 mV at ss_hot (see the failure note on preset settling).

Pump bench
----------

Bench pump (rows reference_spur and static_phase_error, design review FL2,
DR3 and DR12). It holds the blocks of pll_core other than the dividers:
pll_detector with its receivers, both pumps, pll_bias, pll_transconductor,
pll_oscillator and pll_buffer, at N = 16 with alpha code 1 and icode 3, the
register defaults. The reference comes from 50 ohm with a 0.5 ns edge, and
fb from an inverter of the counter's output size.

The oscillator first runs with the pumps off. Four vctrl steps across the
window find the band (3, or 2 where band 3 is above 600 MHz at the window
bottom) and the lock point, and two steps 20 mV either side of it give Kinc
and refine the lock point. The pump runs then hold vctrl at the lock point
through 1 kohm and clamp the oscillator's outputs through 1 ohm, which stops
it while its input mirror carries the lock current. fb lags and leads ref by
about 150 ps, then sits at the interpolated zero of the integral pump's net
charge, and once more at the zero refined from that run. The static phase
error is that zero, at the detector's pins. The spur is 20 log10(Kinc I1 /
(2 fref)), I1 being the fundamental of the current into the oscillator over
two periods of the last run. The runs also give the spur's terms: eps_p,
tr and tskew from a fit of the proportional pump's charge to the up and
down widths, and alpha f (dt + eps_p tr + tskew) as spur_terms, with dt the
width difference that the pumps see.

Ten samples at each corner (signoff sim, ``--samples 10 -j 2``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - static_phase_error_ps, worst sample
     - 31.4
     - 32.8
     - 13.4
   * - static_phase_error_ps, all samples
     - 3.9 to 31.4
     - 3.2 to 32.8
     - 0.2 to 13.4
   * - spur_dbc, worst sample
     - -50.4
     - -45.8
     - -48.6
   * - lock_vctrl_v
     - 0.63 to 0.72
     - 0.83 to 0.94
     - 0.72 to 0.78 (band 2)
   * - kinc_mhz_per_ma
     - 834 to 961
     - 828 to 878
     - 703 to 812
   * - tr_ps
     - 180 to 191
     - 224 to 247
     - 140 to 152
   * - eps_p
     - -0.077 to -0.012
     - -0.026 to 0.022
     - -0.082 to -0.025
   * - tskew_ps
     - -10.6 to -1.4
     - -20.6 to -12.0
     - -6.4 to -0.2
   * - CPU per run (s)
     - 61
     - 54
     - 92

The planted slip, the up source written with the width of one finger
(tests/faults), was run nominally on a patched copy: the static phase error
came to 314 ps at tt and 225 ps at ff_cold. Drawn at half width the up source
gave only 130, 166 and 88 ps at tt, ss_hot and ff_cold, inside the row, so
it could not serve as the planted slip. The fault was not run through
signoff run.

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
