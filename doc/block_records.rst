Block bench records
===================

Each figure below is printed by the named bench of signoff/pll.toml and was
run with signoff sim on the schematic, by ``make deck BENCH=name CORNER=...``
or with ``--at`` for the crossings. The crossings are the slow corner at
-40 C (``--corner ss_hot --at temp=-40``) and the fast corner at 125 C and
1.71 V (``--corner ff_cold --at temp=125 --at vdd=1.71``). Of these benches
only pump and duty carry rows. CI also runs the detector, integral_pump,
proportional_pump and standby_exit decks at tt, ss_hot and ff_cold, inside
the characterisation of bench model (Loop model document), and runs the
others only by hand. Block benches ran without mismatch unless a section
says otherwise. CPU times are for one run with the stock ngspice, model
loading included.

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

The corner figures come from this deck as the characterisation of bench
model ran it in ``make corner-cases`` (``signoff sim signoff/pll.toml model
--corner tt,ss_hot,ff_cold``, schematic), with the deck unchanged but for
its includes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ratio_alpha0 to 3, mid window
     - 0.189, 0.254, 0.313, 0.370
     - 0.199, 0.264, 0.332, 0.399
     - 0.190, 0.247, 0.310, 0.367
   * - ratio_alpha1_low, _high
     - 0.250, 0.257
     - 0.256, 0.267
     - 0.253, 0.244
   * - mismatch_alpha0 to 3 (%), mid window
     - 6.6, 5.9, 5.8, 5.0
     - 8.1, 6.1, 4.2, 2.3
     - 0.9, 2.7, 0.2, -1.0
   * - mismatch_worst_pct (window and codes)
     - 9.5
     - 8.1
     - -4.5
   * - skew_ps (alpha code 1, mid window), skew_worst_ps
     - -33.3, -44.2
     - -46.6, -56.8
     - -18.7, -18.7
   * - overlap_net_fc (alpha code 1, mid window)
     - -3.75
     - -4.38
     - -2.96
   * - dummy_swing_mv (2 ns pulses, alpha code 3)
     - 1353
     - 1009
     - 1618
   * - iosc_low_ma, iosc_high_ma
     - 0.446, 0.934
     - 0.335, 0.737
     - 0.556, 1.143
   * - CPU (s)
     - 167
     - 157
     - 190

The crossings were run earlier, by ``signoff sim`` with ``--at``, and were
not repeated. That earlier run's corner figures differ from the table
above (ratio_alpha1 0.260, 0.264 and 0.244, mismatch_worst_pct 13.7, 10.3
and 8.9 at tt, ss_hot and ff_cold), and the cause was not traced, so its
crossing figures describe that earlier state.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C
     - ff, 1.71 V, 125 C
   * - ratio_alpha0 to 3, mid window
     - 0.190, 0.248, 0.313, 0.370
     - 0.191, 0.255, 0.321, 0.383
   * - ratio_alpha1_low, _high
     - 0.255, 0.247
     - 0.246, 0.264
   * - mismatch_alpha0 to 3 (%), mid window
     - 14.5, 10.3, 12.7, 11.3
     - 16.6, 13.0, 10.7, 8.6
   * - mismatch_worst_pct (window and codes)
     - 14.5
     - 17.8
   * - skew_ps (alpha code 1, mid window), skew_worst_ps
     - -46.6, -56.6
     - -46.2, -58.6
   * - overlap_net_fc (alpha code 1, mid window)
     - -3.70
     - -3.39
   * - dummy_swing_mv (2 ns pulses, alpha code 3)
     - 1171
     - 1342
   * - iosc_low_ma, iosc_high_ma
     - 0.513, 0.931
     - 0.338, 0.869
   * - CPU (s)
     - 168
     - 177

The pump misses its skew budget of 10 ps at every corner and its mismatch
budget of 5 % at tt and ss_hot (see the failure notes on the proportional
pump). The earlier run missed both at the two crossings as well. The pump
bench, whose pulses repeat every reference period, finds a smaller
mismatch of the opposite sign at the lock point.

Bias
----

Bench bias (design review DR10): pll_bias from a 100 ns supply ramp, with
pll_transconductor and pll_integral_pump on their own ramped supply as the
users of iref_osc, iref_pump and the presets, and a diode load on iref_buf.
fast_settle is high for the 48-cycle bias wait. The middle preset is asked
for two cycles into the wait, as the sequencer does, and preset_settle_mv
is vctrl against vpreset_mid at cycle 56, the first count of band search.
The figures are from ``signoff sim signoff/pll.toml bias`` at e0177d9,
with iref_osc from the threshold share and the re-proportioned ladder. The
five corners took 18.7 s of CPU together.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - fs_cold
     - sf_hot
     - ss, -40 C
     - ff, 1.71 V, 125 C
   * - startup_ns
     - 62.0
     - 94.5
     - 45.8
     - 59.7
     - 86.3
     - 68.0
     - 106.3
   * - iref_osc_ua
     - 57.1
     - 37.6
     - 68.5
     - 70.4
     - 31.5
     - 70.5
     - 27.7
   * - iref_pump_ua, iref_buf_ua
     - 10.2, 50.2
     - 9.3, 45.3
     - 11.3, 56.1
     - 7.2, 38.0
     - 14.5, 68.3
     - 8.9, 46.2
     - 12.0, 56.7
   * - vpreset_low_v, _mid_v, _high_v
     - 0.474, 0.869, 1.264
     - 0.451, 0.825, 1.200
     - 0.498, 0.912, 1.327
     - 0.450, 0.825, 1.200
     - 0.498, 0.912, 1.327
     - 0.450, 0.825, 1.200
     - 0.451, 0.825, 1.200
   * - preset_mid_kohm (ladder tap)
     - 1.47
     - 1.76
     - 1.23
     - 1.63
     - 1.33
     - 1.60
     - 1.33
   * - preset_settle_mv (cycle 56)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.001
     - 0.001
   * - power_mw (bias alone)
     - 0.76
     - 0.59
     - 0.97
     - 0.61
     - 0.95
     - 0.63
     - 0.77
   * - iref_osc_compliance_pct
     - 0.30
     - 0.93
     - 0.38
     - 0.52
     - 2.07
     - 0.54
     - 2.10

Before the threshold share, iref_osc read 49.8, 34.8 and 64.0 uA at tt,
ss_hot and ff_cold, 40.9 uA at fs_cold, 55.9 uA at sf_hot, 61.3 uA at ss
and -40 C and 30.8 uA at ff and 125 C (operating-point runs under the
sign-off headers), and the bias took 0.71 mW at tt. With the preset asked
for only at the start of band search, an earlier version of this bench
left 13 mV at ss_hot (see the failure note on preset settling).

Pump bench
----------

Bench pump (rows reference_spur and static_phase_error, design review FL2,
DR3 and DR12). It holds the blocks of pll_core other than the dividers:
pll_detector with its receivers, both pumps, pll_bias, pll_transconductor,
pll_oscillator and pll_buffer, at N = 16 with alpha code 2 and icode 3, the
register defaults at N = 16. The reference comes from 50 ohm with a 0.5 ns
edge, and fb from an inverter of the counter's output size.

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

Ten samples at each corner (signoff sim, ``--samples 10 -j 2``). These
figures were run with alpha code 1 and icode 3, which the deck then held
in place of the register defaults, and predate the present defaults. They
were not repeated at alpha code 2.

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

Bench standby_exit (design review FL4 and R3): pll_core at N = 16 with
alpha code 2 and icode 3, the register defaults at N = 16, in band 3 (band 2
where 600 MHz lies below band 3's window, as at ff_cold). Every control and
code input is driven by an inverter from a pwl or a level, with its edge
0.3 ns after the launching reference edge; the reference has 0.5 ns edges
(10 to 90 %) behind 50 ohm. The deck makes four kinds of run in one ngspice
session:

1. Tuning runs with the pumps off find the band and vctrl for 600 MHz
   within 0.25 %, reading eight periods from 58 ns after osc_enable. The
   first step follows the secant through the window bottom and middle.
   Each later step follows the secant through the middle and the last run
   once the two lie 50 mV apart or more, which follows the bend of the
   tuning curve. The search allows eight runs, the band pick included.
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
50 us is the standby run's rate times 50 us.

The figures below come from this deck as the characterisation of bench
model ran it in the whole sign-off run of .ci/run on a clean clone of main
at 20c7103 (``signoff run signoff/pll.toml``, bench model at tt, ss_hot and
ff_cold, schematic), with the deck unchanged but for its includes. Every
run with the oscillator on steps at 10 ps at most; the figures that an
earlier record gave at the deck's old 33 and 30 ps steps rang with the
trapezoidal rule (the note on standby exit readings that rang at 33 ps).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band, vctrl_lock_v
     - 3, 0.662
     - 3, 0.868
     - 2, 0.752
   * - tuned_frequency_mhz, f_lock_mhz
     - 599.4, 600.9
     - 601.0, 598.5
     - 599.8, 600.8
   * - lock_phase_ps (mean of the three lock-like comparisons)
     - 177
     - 405
     - -32
   * - vctrl_entry_step_mv
     - -0.92
     - -0.01
     - -1.14
   * - vctrl_droop_rate_uv_us, vctrl_droop_50us_mv
     - 0.1, 0.005
     - -16.2, -0.81
     - 0.1, 0.005
   * - vctrl_standby_change_mv (lock-like end to the exit's hold_n rise)
     - -0.92
     - -0.06
     - -1.14
   * - restart_ns (osc_enable to the period after which all are within 1 %
       up to the release)
     - 28.7
     - 50.6
     - 20.5
   * - f_final_mhz (restarted oscillator before the release)
     - 602.0
     - 596.7
     - 600.8
   * - restart_offset_pct (f_final against f_lock)
     - 0.18
     - -0.30
     - -0.01
   * - release_delay_ps (reference edge k0 + 4 to div_reset at vdd/2)
     - 260
     - 276
     - 249
   * - release_to_clock_ps (release to the next clk_out rise)
     - 681
     - 1584
     - 823
   * - first_comparison_ps (fb minus ref at the detector inputs)
     - -360
     - 932
     - -283
   * - up_width_ps, dn_width_ps at the first comparison
     - 178, 558
     - 1131, 218
     - 145, 435
   * - vctrl_gate_step_mv (hold_n and pump_enable rising)
     - 2.79
     - -6.85
     - 2.69
   * - vctrl_step_mv (across the first comparison)
     - -0.11
     - -3.03
     - -0.27
   * - second_comparison_ps
     - -529
     - 780
     - -291
   * - tuning runs, CPU time of the deck (s, with the other benches of
       the run beside it)
     - 4, 400
     - 3, 352
     - 5, 437

The first comparison depends on where the release falls in the oscillator
cycle. A release that falls later in the cycle, so that the next clk_out
rise comes too soon for the prescaler, moves the first fb rise one
oscillator period (1667 ps) later. Taking the shortest release_to_clock_ps
that the prescaler accepts as 0.1 ns (an estimate, not swept), the runs
above place the first comparison between about -0.9 and +0.7 ns at tt,
between -0.6 and +1.1 ns at ss_hot and between -1.0 and +0.7 ns at
ff_cold, within one oscillator period of the reference edge.

At ss_hot vctrl moves by -3.0 mV across the first comparison, which
carries 913 ps more up than down there, and by -6.8 mV as hold_n and
pump_enable rise; the sign of the first is against the net up charge.
The cause was not traced.
The model's relock takes the measured step as it is.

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
     - 17.02, -26.62
     - 18.88, -43.58
     - 12.53, -22.30
   * - 1
     - 19.11, -14.22
     - 21.51, -26.56
     - 14.53, -10.89
   * - 2
     - 22.76, -5.00
     - 25.66, -12.53
     - 18.05, -2.92
   * - 3
     - 26.20, -2.01
     - 29.37, -6.90
     - 21.44, -1.55
   * - 4
     - 29.56, -0.88
     - 32.93, -4.13
     - 24.79, -1.44
   * - 5
     - 36.23, -0.44
     - 39.86, -1.94
     - 31.47, 0.45
   * - 6
     - 42.90, -0.34
     - 46.69, -1.23
     - 38.13, -0.76
   * - 7
     - 56.21, 0.08
     - 60.26, -0.59
     - 51.45, 0.23

The earlier record of this bench (bias, transconductor and oscillator
alone at vctrl = 1 V, 811 MHz) gave a restart of 5.39 ns at tt. With the
buffer, the dividers and the rest of pll_core at 600 MHz, and the present
oscillator, the first period after osc_enable ends 12.5 to 18.9 ns later
and runs 22 to 44 % slow, and the oscillator stays within 1 % after 29 ns
at tt and 53 ns at ss_hot. At ff_cold single periods still stray beyond
1 % until 104 ns, shortly before the release at 112 ns, although the
restart curve lies within 1.6 % from 21 ns on. The tuning runs find a
frequency that differs from the lock-like run's by up to 0.5 %, which
stays an open point of the bench.

Oscillator tuning
-----------------

Bench tuning carries the range rows (range_low, range_high, band_overlap
and the project's crossing rows) and is the oscillator's own bench in
signoff/oscillator.toml. It holds pll_bias, pll_transconductor, the drawn
pll_oscillator, pll_buffer and pll_prescaler, with vctrl on 10 pF through
1 kohm. An operating point at the start reads the three taps of the deck's
own pll_bias, and every band runs at vpreset_low and at vpreset_high, with
the frequency taken over eight periods after 30 ns. The bench then finds
the 600 MHz lock point of the band that the search keeps for N = 16 (band
3, or band 2 where 600 MHz lies below band 3's window) within 1 % by
secant steps, and steps vdd 50 mV either way with vctrl held, the bias and
transconductor on the stepped supply. supply_gain_mhz_per_v is the
frequency difference of those two runs over 0.1 V.

Each row below is ``signoff sim -j 1 signoff/pll.toml tuning`` at
e0177d9, with ``--corner`` and ``--at`` giving exactly the named corner or
crossing, and the extracted oscillator. CPU is that of the whole run.

.. list-table::
   :header-rows: 1

   * - Run
     - Taps, low to high (V)
     - iin over the window (mA)
     - f_low_mhz (band 0, at most 300)
     - f_high_mhz (band 3, at least 600)
     - overlap_pct (at least 5)
     - Lock band, vctrl_lock_v
     - supply_gain_mhz_per_v
     - CPU (s)
   * - tt
     - 0.474 to 1.264
     - 0.497 to 1.041
     - 180.2
     - 926.1
     - 30.5
     - 3, 0.695
     - 89
     - 147
   * - ss_hot
     - 0.451 to 1.200
     - 0.341 to 0.759
     - 134.0
     - 725.8
     - 31.2
     - 3, 0.925
     - 41
     - 137
   * - ff_cold
     - 0.498 to 1.327
     - 0.593 to 1.301
     - 243.5
     - 1280.9
     - 38.6
     - 2, 0.820
     - 75
     - 163
   * - fs_cold
     - 0.450 to 1.200
     - 0.581 to 1.004
     - 171.5
     - 755.0
     - 10.1
     - 3, 0.847
     - 114
     - 157
   * - sf_hot
     - 0.498 to 1.327
     - 0.348 to 0.966
     - 174.9
     - 1124.3
     - 67.0
     - 3, 0.660
     - 35
     - 147
   * - ss, -40 C, 1.71 V
     - 0.450 to 1.200
     - 0.582 to 1.004
     - 156.0
     - 657.7
     - 9.2
     - 3, 1.018
     - 302
     - 160
   * - fs, 125 C, 1.71 V
     - 0.451 to 1.200
     - 0.343 to 0.763
     - 168.2
     - 842.6
     - 21.2
     - 3, 0.724
     - 10
     - 143
   * - fs, 125 C, 1.89 V
     - 0.498 to 1.326
     - 0.365 to 0.860
     - 172.8
     - 916.2
     - 26.9
     - 3, 0.723
     - -1
     - 151
   * - sf, -40 C, 1.71 V
     - 0.450 to 1.201
     - 0.606 to 1.144
     - 213.2
     - 867.2
     - 12.4
     - 3, 0.594
     - 415
     - 160
   * - sf, -40 C, 1.89 V
     - 0.498 to 1.327
     - 0.635 to 1.303
     - 228.0
     - 1090.6
     - 27.5
     - 2, 0.923
     - 180
     - 175
   * - ff, 125 C, 1.71 V
     - 0.450 to 1.200
     - 0.287 to 0.848
     - 188.1
     - 1169.3
     - 64.8
     - 3, 0.576
     - 32
     - 168
   * - ff, 125 C, 1.89 V
     - 0.498 to 1.327
     - 0.317 to 0.972
     - 201.8
     - 1309.1
     - 71.1
     - 3, 0.571
     - 20
     - 152

.. list-table:: Every band over the window (MHz)
   :header-rows: 1

   * - Run
     - Band 0
     - Band 1
     - Band 2
     - Band 3
   * - tt
     - 180.2 to 362.3
     - 219.8 to 440.3
     - 331.5 to 645.7
     - 495.0 to 926.1
   * - ss_hot
     - 134.0 to 278.6
     - 164.4 to 340.4
     - 252.0 to 503.2
     - 383.4 to 725.8
   * - ff_cold
     - 243.5 to 513.6
     - 295.2 to 616.8
     - 440.0 to 898.4
     - 648.0 to 1280.9
   * - fs_cold
     - 171.5 to 291.1
     - 209.5 to 354.0
     - 316.8 to 522.1
     - 474.2 to 755.0
   * - sf_hot
     - 174.9 to 443.3
     - 212.1 to 538.0
     - 318.2 to 789.3
     - 472.7 to 1124.3
   * - ss, -40 C, 1.71 V
     - 156.0 to 259.7
     - 189.8 to 314.6
     - 284.1 to 459.5
     - 420.6 to 657.7
   * - fs, 125 C, 1.71 V
     - 168.2 to 319.2
     - 207.1 to 390.9
     - 318.4 to 581.8
     - 480.1 to 842.6
   * - fs, 125 C, 1.89 V
     - 172.8 to 341.3
     - 212.6 to 418.6
     - 326.8 to 627.9
     - 494.6 to 916.2
   * - sf, -40 C, 1.71 V
     - 213.2 to 359.1
     - 257.1 to 430.2
     - 378.8 to 618.2
     - 550.0 to 867.2
   * - sf, -40 C, 1.89 V
     - 228.0 to 439.3
     - 276.0 to 529.1
     - 410.1 to 768.4
     - 602.9 to 1090.6
   * - ff, 125 C, 1.71 V
     - 188.1 to 467.4
     - 228.2 to 566.6
     - 341.1 to 826.0
     - 501.4 to 1169.3
   * - ff, 125 C, 1.89 V
     - 201.8 to 519.9
     - 244.8 to 630.9
     - 366.4 to 923.0
     - 539.4 to 1309.1

Every range row holds with margin: band 3's top is lowest at ss, -40 C and
1.71 V (657.7 MHz), band 0's bottom highest at ff_cold (243.5 MHz), and the
least overlap is 9.2 % between bands 2 and 3 at ss, -40 C and 1.71 V. The
same bench at 3a68599, before the threshold share and with the window at
0.5 to 1.2 V, gave 603.2 MHz at fs_cold and took 114 s of CPU at fs_cold
against 152 s with the deck as it is now (at 91beaad), both runs side by
side on the same loaded machine. The lock search and the two supply runs
account for about 30 s of that (four runs of about 7 s at fs_cold).

The supply gain is largest where the oscillator is short of headroom, at
-40 C and 1.71 V: 302 MHz/V at ss and 415 MHz/V at sf, against 114 MHz/V at
fs_cold and 89 MHz/V at tt. There the low drain level, vdd less the load
diode's vsg, puts the sinks in triode at the bottom of the ramp, and slow
PMOS lowers it further. No row judges the supply gain yet.

Kinc/Kavg of the drawn oscillator at both ends of each band's window is
given below. The runs are hand runs of a scratch deck under the sign-off
headers at e0177d9: the extracted oscillator with the buffer and prescaler,
on an ideal input current stepped 3 % either way about the window's end
currents that the tuning bench printed (iin_low_ma and iin_high_ma). The
last column is the least value over all bands from the same runs with the
window currents of the earlier bias and the fixed 0.5 to 1.2 V window.

.. list-table:: Kinc/Kavg at the low and high end of each band's window
   :header-rows: 1

   * - Run
     - Band 0
     - Band 1
     - Band 2
     - Band 3
     - Least, earlier window
   * - tt
     - 0.94, 0.96
     - 0.94, 0.92
     - 0.92, 0.85
     - 0.89, 0.77
     - 0.80
   * - ss_hot
     - 0.86, 0.95
     - 0.86, 0.94
     - 0.85, 0.86
     - 0.81, 0.76
     - 0.77
   * - ff_cold
     - 0.94, 0.82
     - 0.94, 0.91
     - 0.93, 0.83
     - 0.90, 0.80
     - 0.83
   * - fs_cold
     - 0.96, 0.97
     - 0.96, 0.94
     - 0.93, 0.89
     - 0.88, 0.81
     - 0.85
   * - sf_hot
     - 0.89, 0.92
     - 0.89, 0.92
     - 0.89, 0.87
     - 0.86, 0.79
     - 0.75
   * - ss, -40 C, 1.71 V
     - 0.97, 0.79
     - 0.96, 0.80
     - 0.93, 0.73
     - 0.89, 0.64
     - 0.73
   * - ff, 125 C, 1.71 V
     - 0.81, 0.88
     - 0.79, 0.88
     - 0.79, 0.83
     - 0.78, 0.75
     - 0.75
   * - sf, -40 C, 1.71 V
     - 0.90, 0.55
     - 0.90, 0.51
     - 0.87, 0.47
     - 0.84, 0.40
     - 0.28

The plan's 0.85 to 1.15 is missed at the top of band 3 at every corner,
as it was before at every corner but fs_cold (0.85 then), and the new
windows move the least value down where they reach a higher current (ss,
-40 C and 1.71 V: 0.64 against 0.73) and up where they reach a lower one
(sf, -40 C and 1.71 V: 0.40 against 0.28).
The note Kinc/Kavg falls at the top of the window gives the cause.

Duty cycle
----------

Bench duty carries the row duty_cycle and runs in CI with ten mismatch
samples at each corner. It holds bias, transconductor, oscillator and
buffer, with the prescaler and 20 fF for the counter's clock input as the
buffer's load and 50 fF on clk_out. An operating point first reads the
window from the taps of the deck's own pll_bias, so each mismatch sample
has its own window. A search of at most six runs, stepping along the
secant through the window bottom and middle, puts clk_out within 1 % of
600 MHz (band 3, or band 2 where 600 MHz lies below band 3's window), and
the duty cycle is read at vdd/2 over 20 whole periods of the last run.

The fs_cold and sf_hot columns are ``signoff sim -j 1 signoff/pll.toml
duty --corner X --samples 10`` at e0177d9 with the extracted oscillator.
The tt, ss_hot and ff_cold columns are an earlier record, with the
schematic oscillator, the window fixed at 0.5 to 1.2 V and the earlier
bias, and were not run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - fs_cold
     - sf_hot
   * - duty_pct, ten samples
     - 48.84 to 50.88
     - 48.12 to 50.42
     - 49.55 to 51.17
     - 48.30 to 51.04
     - 49.84 to 51.29
   * - band
     - 3
     - 3
     - 2
     - 3
     - 3
   * - vctrl_v at 600 MHz, ten samples
     -
     -
     -
     - 0.779 to 0.897
     - 0.608 to 0.688
   * - CPU time of one sample (s)
     - 23
     - 10 to 17
     - 20 to 33
     - 36
     - 42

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

Transconductor at the crossings
-------------------------------

Bench transconductor: pll_bias and pll_transconductor from a 100 ns supply
ramp, with fast_settle high for the 48-cycle bias wait, vctrl on 10 pF
through 1 kohm, and a copy of the oscillator's input mirror and of the
tracking mirror input as the loads of iosc and itrack. A second copy with
its output held by a source gives the output compliance. Run by ``signoff
sim signoff/pll.toml transconductor --corner tt``, ``--corner ss_hot --at
temp=-40`` and ``--corner ff_cold --at temp=125 --at vdd=1.71``, on the
schematic. The logs date from before the oscillator's input mirror went to
l = 2, when the bench loaded iosc with a copy of the earlier l = 1 mirror.
The bias and the transconductor themselves are unchanged since. The logs
give no CPU time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, -40 C
     - ff, 1.71 V, 125 C
   * - iosc_0p5_ma, iosc_0p85_ma, iosc_1p2_ma
     - 0.446, 0.665, 0.932
     - 0.514, 0.691, 0.931
     - 0.338, 0.589, 0.869
   * - itrack_0p85_ma, track_ratio (iosc over itrack)
     - 0.0835, 7.96
     - 0.0865, 7.98
     - 0.0743, 7.93
   * - gm_ms (mean over the window)
     - 0.695
     - 0.596
     - 0.759
   * - fixed_ma (vctrl at 0 V)
     - 0.413
     - 0.506
     - 0.257
   * - iosc_compliance_pct (window top, output from 0.85 to 1.03 V)
     - 1.01
     - 1.07
     - 3.00
   * - settle_error_pct (end of the bias wait), release_error_pct
       (1.2 us after it)
     - 0.0003, 0.040
     - 0.0005, 0.050
     - -0.004, 0.018
   * - fixed_noise_1mhz, iosc_noise_1mhz (relative, /Hz)
     - 1.78e-16, 2.29e-16
     - 1.14e-16, 1.70e-16
     - 3.70e-16, 3.45e-16
   * - power_mw, overhead_mw (mid window)
     - 1.89, 0.55
     - 1.76, 0.43
     - 1.76, 0.62

The relative noise of iosc and of the fixed current stays under the
5e-16 /Hz at 1 MHz that every current into the oscillator is allowed, at tt
and at both crossings. The fixed current falls with temperature, as the
bias block intends, so the bottom of the window rises at the slow, cold
crossing and the whole window falls at the fast, hot one.
