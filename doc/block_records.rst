Block bench records
===================

Each figure below is printed by the named bench of signoff/pll.toml and was
run with signoff sim, by ``make deck BENCH=name CORNER=...`` or with
``--corner`` and ``--at`` for the corners and crossings. Every cell is
simulated from its schematic, except pll_oscillator, which comes from the
extraction of its layout in the runs made after it was drawn. Each section
names its run. The corners are tt, ss_hot, ff_cold, fs_cold and sf_hot. The
crossings are the slow corner at -40 C (``--corner ss_hot --at
temp=-40``), the fast corner at 125 C at 1.71 and 1.89 V (``--corner
ff_cold --at temp=125 --at vdd=1.71``), and the skewed corners' own, fs at
125 C (``--corner fs_cold --at temp=125``) and sf at -40 C (``--corner
sf_hot --at temp=-40``).

Five of these benches carry rows at all five corners: tuning (the range
rows, and the crossing rows of the slow and fast corners), pump and duty
(ten mismatch samples at each corner), proportional_pump (pulse_ratio_low
and pulse_ratio_high) and integral_pump (integral_mismatch). The tuning
deck is also the oscillator's own bench in signoff/oscillator.toml. CI
runs the tuning_curve, detector, integral_pump, proportional_pump and
standby_exit decks at all five corners inside the characterisation of
bench model (Loop model document), the tuning_curve, proportional_pump,
integral_pump and detector decks inside bench loop, and the tuning_curve
and pump decks inside bench ratios, the last two at tt, ss_hot and
ff_cold. The bias, transconductor, buffer and divider benches run only by
hand. Block benches ran without mismatch unless a section says otherwise.
CPU times are for one run with the stock ngspice, model loading included.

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

The deck steps at 10 ps at most since c6d3880, 2 ps before. Against the
2 ps step, ``signoff sim`` at 3a68599 and ngspice on the same prepared deck
with the 10 ps step, at tt and fs_cold, moved every skew and net width by at
most 0.3 ps, the overlap by at most 0.16 ps and disabled_peak_mv by under
0.01 mV. The tolerance is 0.5 ps and 0.01 mV. One run took 36 s at tt and
24 s at fs_cold before (``signoff sim``), and 5.5 s at both after (ngspice
on the prepared decks).

At the five corners, ``signoff sim signoff/pll.toml detector --corner X
--samples 0`` at c824d84:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - fs_cold
     - sf_hot
   * - overlap_ps
     - 183.2
     - 233.2
     - 147.0
     - 191.9
     - 170.2
   * - skew_ps_0p1, _0p25, _0p5, _1
     - -5.0, 4.5, 8.2, -0.3
     - -9.1, 4.9, 13.2, 10.6
     - -2.4, 2.6, 0.9, -15.1
     - -9.3, 11.3, 33.4, 61.6
     - -1.6, -2.7, -16.6, -60.0
   * - skew_max_ps
     - 8.2
     - 13.2
     - 15.1
     - 61.6
     - 60.0
   * - skew_ps_2 (2 ns edge, beyond the 1 ns condition)
     - -40.5
     - -22.9
     - -65.8
     - 94.9
     - -168.1
   * - complement_skew_ps
     - 5.6
     - 7.8
     - 4.2
     - 4.1
     - 7.5
   * - net_up_ps_plus20, net_up_ps_minus20
     - 12.6, -30.5
     - 6.8, -36.6
     - 20.8, -22.3
     - -14.7, -56.1
     - 39.8, -4.3
   * - CPU (s)
     - 10.6
     - 8.2
     - 7.1
     - 9.4
     - 7.3

The receiver skew misses its 60 ps budget at fs_cold (61.6 ps at a 1 ns
edge) and reaches it at sf_hot (see the failure note on the receiver skew
at the skewed corners). No row judges it.

Integral pump
-------------

Bench integral_pump (row integral_mismatch, design review DR11 and FL2). A
static copy of pll_integral_pump with its own pll_bias is driven by
sources, with vctrl forced behind the hold gate and the transconductor on
vctrl. A pulsed copy, also with its own bias, is driven by pll_detector
whose ref and fb come from identical 50 ohm sources, so up and dn are equal
pulses of the overlap width. An operating point at the start reads the
control window from the static copy's bias: its ends are vpreset_low and
vpreset_high as measured, and the middle of the window lies halfway between
them.

The up and down currents at every icode in the middle of the window come
from dc sweeps, and so do the down currents at both ends. The up current at
each end and icode is taken from the operating point of that end's pulsed
run, during which the static copy holds up. The row's figure,
mismatch_max_pct, is the largest difference between up and down against
their mean over every icode at both ends. The hold gate is swept over the
window in seven points at icode 3, Ci comes from an ac run, and the
leakage with hold_n low is read in the middle (standby) and at the ends and
middle with enable high and low. The net charge is that of the first pulse
pair after the detector leaves reset, integrated from the operating point to
half a period after the pulse, at every icode at both ends, with reltol
1e-5.

Run by ``signoff sim signoff/pll.toml integral_pump --corner X`` at 88a4242
(schematic, nominal devices).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - fs_cold
     - sf_hot
   * - vpreset_low_v, vpreset_high_v (the window)
     - 0.500, 1.200
     - 0.475, 1.139
     - 0.525, 1.261
     - 0.475, 1.140
     - 0.525, 1.259
   * - mismatch_low_max_pct, mismatch_high_max_pct
     - 1.61, 1.80
     - 1.75, 1.27
     - 1.63, 2.64
     - 2.14, 1.20
     - 1.66, 1.80
   * - mismatch_max_pct (row integral_mismatch, at most 5)
     - 1.80
     - 1.75
     - 2.64
     - 2.14
     - 1.80
   * - i_up_low_ua, i_dn_low_ua (icode 3)
     - 8.31, 8.19
     - 7.58, 7.47
     - 9.30, 9.15
     - 5.80, 5.69
     - 12.03, 11.88
   * - i_up_high_ua, i_dn_high_ua (icode 3)
     - 8.27, 8.31
     - 7.54, 7.55
     - 9.26, 9.33
     - 5.78, 5.78
     - 11.97, 12.04
   * - r_gate_max_kohm (hold gate over the window)
     - 0.68
     - 0.92
     - 0.45
     - 0.81
     - 0.62
   * - i_up_code0_ua, i_dn_code0_ua (middle)
     - 2.09, 2.10
     - 1.90, 1.91
     - 2.34, 2.36
     - 1.45, 1.45
     - 3.03, 3.05
   * - i_up_code7_ua, i_dn_code7_ua (middle)
     - 16.52, 16.40
     - 15.08, 14.96
     - 18.43, 18.33
     - 11.59, 11.49
     - 23.83, 23.68
   * - net_charge_code0_low_fc, _high_fc
     - -0.104, 0.007
     - -0.143, 0.056
     - -0.094, -0.015
     - -0.064, -0.116
     - -0.176, 0.131
   * - net_charge_code3_low_fc, _high_fc
     - -0.129, 0.082
     - -0.205, 0.096
     - -0.091, 0.065
     - -0.103, -0.037
     - -0.163, 0.200
   * - net_charge_code7_low_fc, _high_fc
     - -0.086, 0.145
     - -0.167, 0.115
     - -0.029, 0.138
     - -0.101, 0.033
     - -0.015, 0.267
   * - ci_pf (vctrl with the transconductor gate)
     - 10.51
     - 11.76
     - 9.32
     - 11.77
     - 9.32
   * - leak_hold_na (standby, middle, positive charges Ci)
     - 0.0001
     - -0.186
     - 0.0002
     - 0.0002
     - -0.231
   * - leak_max_na (hold_n low, ends and middle)
     - 0.004
     - 0.264
     - 0.004
     - 0.003
     - 0.270
   * - r_preset_low_kohm, _mid_kohm, _high_kohm (switch alone)
     - 0.70, 1.07, 0.55
     - 1.09, 1.39, 0.76
     - 0.41, 0.75, 0.39
     - 0.77, 0.89, 0.46
     - 0.71, 1.21, 0.65

The mismatch is worst at ff_cold at the top tap (1.26 V), where the down
current still rises a little with vctrl. With the former 32/4 um sink it
reached 5.20 % there (see the failure note on the sink's output
conductance). At icode 3 the net charge corresponds to -27 to +17 ps of
offset over the five corners, and at icode 0 to -80 to +43 ps, both largest
at the window ends.

Ten mismatch samples at ff_cold and fs_cold (``--samples 10`` at e138156)
gave a worst mismatch_max_pct of 6.01 % (ff_cold sample 7, top tap) and
4.85 % (fs_cold sample 7). The first is over the architecture's 5 % for
the worst sample (see the failure note on the mismatch samples). The row
judges nominal devices, so that the fault stage reruns five runs and not
fifty, and the mismatch reaches the specification's rows through the pump
bench's samples.

Run time
~~~~~~~~

The fault stage reruns this bench at every corner, so it is kept short.
Each pulsed run ends half a period after its first pulse pair, where the
earlier bench ran one and a half periods and integrated the second. The
detector is held in reset during the dc analyses, and the up currents at the
ends come from the operating points of the pulsed runs. Every dc point and
operating point of a deck that holds pll_bias still falls back to gmin
stepping. Measured with the former 32/4 um sink at tt, the first pulse pair
gave net charges within 0.003 fC of the second period's at every icode and
end (at most 1.4 ps of offset at icode 0), and the same currents, Ci and
leakage.

At tt, on the same header, the earlier bench took 55.5 s and the present
one 32.2 s run one after the other by hand (59.2 and 35.6 s side by side).
With signoff sim at 88a4242 the five corners took 24 to 34 s each on a
machine loaded to 5 to 7.

Proportional pump
-----------------

Bench proportional_pump (rows pulse_ratio_low and pulse_ratio_high, design
review FL5 and BR9): pll_bias, pll_transconductor, pll_oscillator in band 3
with pll_buffer as its load, and the pump between itrack and the
oscillator's own input, as in pll_core. The oscillator's outputs are
clamped through 1 ohm (outp to vdd, outn to 1 V), which stops it while its
input mirror carries iosc at its own operating point. One pll_detector
drives up and dn with ref and fb from 50 ohm sources: the edges coincide,
then ref leads by 200 ps, then lags by 200 ps, 22 ns apart, and the
mid-window run at alpha code 3 adds a 2 ns up pulse and a 2 ns down pulse.

An op at the start reads the ladder taps of the deck's own pll_bias, and
the window points are vpreset_low, vpreset_mid and vpreset_high of that
corner (the deck holds no integral pump, so the taps are its window). Each
window point and alpha code is a run of its own from its operating point,
because the dummy follower rings for about 20 ns after a code change or a
lone pulse. The charge of each event is the integral of the pump's output
current from 1 ns before the edges to 11 ns after them, less the idle
current, and the pulse widths are the interpolated crossings of up and dn
at vdd/2. The pulse currents are the extra charge of the longer pulse over
its extra width. The ratio is the mean of the up and down pulse currents
over the oscillator's input current, and the skew is the charge of
coincident edges over the pulse current, less the part that the mismatch
explains. The runs use the gear rule with reltol = 1e-4 and steps of up to
1 ns between edges.

The deck prints, besides the figures below, pulse_vctrl_p{k}_v,
pulse_iin_p{k}_ma and ratio_alpha{a}_p{k} for k = 0, 1, 2 (window bottom,
middle and top), so that the loop model can take the ratio at its own
operating point. ratio_alpha{a}_low and _high are the same values as _p0
and _p2.

Five corners, ``signoff sim signoff/pll.toml proportional_pump --corner X
--samples 0`` at 0f53809, oscillator extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - fs_cold
     - sf_hot
   * - pulse_vctrl_p0 to p2 (V)
     - 0.500, 0.850, 1.200
     - 0.475, 0.807, 1.139
     - 0.525, 0.893, 1.261
     - 0.475, 0.808, 1.140
     - 0.525, 0.892, 1.259
   * - pulse_iin_p0 to p2 (mA)
     - 0.446, 0.666, 0.934
     - 0.326, 0.494, 0.700
     - 0.568, 0.855, 1.201
     - 0.342, 0.494, 0.724
     - 0.565, 0.838, 1.129
   * - ratio_alpha0 to 3, mid window
     - 0.193, 0.257, 0.320, 0.380
     - 0.197, 0.261, 0.330, 0.397
     - 0.190, 0.247, 0.305, 0.361
     - 0.189, 0.254, 0.319, 0.381
     - 0.197, 0.260, 0.322, 0.381
   * - ratio_to_alpha_min, _max
     - 1.004, 1.038
     - 1.033, 1.064
     - 0.962, 1.017
     - 0.992, 1.023
     - 1.008, 1.053
   * - mismatch_alpha0 to 3 (%), mid window
     - 6.5, 3.3, 2.5, 1.0
     - 11.5, 9.6, 7.9, 5.9
     - 3.2, 1.4, 0.7, -1.8
     - 7.6, 4.9, 3.9, 2.5
     - 6.8, 3.7, 3.0, 1.3
   * - mismatch_worst_pct (window and codes)
     - 8.9
     - 11.5
     - 5.0
     - 8.4
     - 9.1
   * - skew_ps (alpha code 1, mid window), skew_worst_ps
     - -24.4, -32.6
     - -44.9, -50.4
     - -16.3, -22.0
     - -26.0, -34.8
     - -26.2, -31.9
   * - overlap_ps, overlap_net_fc (alpha code 1, mid window)
     - 189.6, -3.10
     - 238.6, -2.82
     - 150.9, -3.01
     - 199.6, -2.04
     - 178.3, -4.27
   * - dummy_swing_mv (2 ns pulses, alpha code 3)
     - 1296
     - 915
     - 1673
     - 847
     - 1551
   * - CPU (s)
     - 66
     - 51
     - 88
     - 76
     - 43

The pump still misses its mismatch budget of 5 % at every corner but
ff_cold, and its skew budget of 10 ps at every corner (see the failure
notes on the proportional pump). The pump bench, whose pulses repeat every
reference period, finds a smaller mismatch at the lock point.

Pulse ratio rows
~~~~~~~~~~~~~~~~

The proportional gain of the sampled loop a cycle is g = Kinc Ip / f0 with
Ip = r alpha Iin, so g = r alpha Kinc/Kavg, where r is the measured pulse
ratio over its design value alpha = (3 + code)/16. The integral gain does
not depend on r. The register defaults put the zero near a quarter of the
crossover at r = 1, so a = g0^2/4 with g0 = alpha Kinc/Kavg. The design
spans g0 from 3/16 x 0.85 = 0.159 (the least alpha at the least Kinc/Kavg
of the oscillator's budget) to 0.30 (the rule that alpha exceeds 4/16 only
where alpha Kinc/Kavg stays at most 0.30). The sampled loop of the model
(model.zdomain.Loop, fref 37.5 MHz, a held at g0^2/4, g = r g0) gives the
values of r at which each bound is reached:

.. list-table::
   :header-rows: 1

   * - g0
     - bandwidth at r = 1 (MHz)
     - r at 1 MHz
     - r at 3 MHz
     - r at 55 degrees
   * - 0.159
     - 1.30
     - 0.639
     - 2.35
     - 0.564
   * - 0.2125
     - 1.81
     - under 0.31
     - 1.70
     - 0.574
   * - 0.25
     - 2.19
     - under 0.31
     - 1.40
     - 0.581
   * - 0.2875
     - 2.59
     - under 0.31
     - 1.17
     - 0.589
   * - 0.30
     - 2.73
     - under 0.31
     - 1.108
     - 0.592

The pulse ratio must therefore lie between 0.64 and 1.10 of alpha at every
code and window point: below 0.64 the least design product gives under
1 MHz, above 1.108 the greatest gives over 3 MHz, and the phase margin
holds 55 degrees down to 0.59. These are the limits of rows
pulse_ratio_low (ratio_to_alpha_min, at least 0.64) and pulse_ratio_high
(ratio_to_alpha_max, at most 1.10) at all five corners. The clean design
reads 0.962 to 1.064 (table above).

The planted fault tests/faults/tracking_mirror_half.patch halves the
tracking mirror, so itrack is iosc/16. On a patched copy of the tree at
c824d84, ``signoff sim -j 2 signoff/pll.toml proportional_pump --corner
tt,ss_hot --samples 0`` read ratio_to_alpha_min 0.496 at tt and 0.515 at
ss_hot (ratio_to_alpha_max 0.523 and 0.557), so pulse_ratio_low is missed
at both. The other three corners were not run under the fault.

The same patched copy ran bench model once, ``signoff sim signoff/pll.toml
model --corner tt``. The fault still moves the model's phase margin row:

.. list-table::
   :header-rows: 1

   * - Row (model, tt, halved tracking mirror)
     - Figure
     - Status
   * - phase_margin_min_deg
     - 40.82 (N = 12, band 2)
     - missed (at least 55)
   * - bandwidth_min_mhz, bandwidth_max_mhz
     - 1.462, 1.745
     - met (1 to 3)
   * - jitter_ps
     - 11.10
     - met
   * - lock_us, relock_us
     - 13.17, 0.053
     - met

That run took 1420 s of CPU and 1062 s of wall time. Its characterisation
decks, run side by side, took 534 s (tuning_curve), 251 s (standby_exit),
71 s (integral_pump), 69 s (proportional_pump) and 7 s (detector), and its
noise decks 463 s.

Method and CPU
~~~~~~~~~~~~~~

The deck before 0f53809 ran the oscillator, started each run from an
unbalanced .ic, took the idle current over the first 7 ns and weighted each
event with raised-cosine windows to take out the ripple, read the widths on
a 5 ps grid and ran the 2 ns pulses as a thirteenth run. It took 183 s of
CPU at tt (``signoff sim``, at 3a68599). The deck at 0f53809 took 40 s at
tt and 42 s at fs_cold in the same session before its 2 ns run was made
longer, and 43 to 88 s at the five corners above, run while the machine
carried five to seven other simulations. CPU time on this machine moves by
up to about 1.7 times with its load.

The step of the new deck was checked against itself with steps of at most
10 ps (2 ps output grid), by ngspice on the prepared decks at tt and
fs_cold. The tolerance is 0.5 % on every ratio and 0.5 point on every
mismatch, 1 ps on the skews, 0.1 ps on the overlap, 0.1 fC on the net
overlap charge and 5 mV on the dummy swing. The largest differences were
0.31 % (ratio_alpha3_p0, fs_cold), 0.29 point (mismatch_alpha3_pct,
fs_cold), 0.77 ps (skew_ps, fs_cold), 0.07 ps, 0.06 fC and 2.7 mV.

The clamp is a change of method, and was compared with the running
oscillator by ngspice on the deck before 0f53809 with its widths read as
interpolated crossings (so that the 5 ps grid does not enter), at the ladder
taps of each corner:

.. list-table::
   :header-rows: 1

   * - Figure, clamped minus running
     - tt
     - fs_cold
   * - ratio_alpha0 to 3, all window points
     - -1.3 to +0.1 %
     - -0.7 to +1.6 %
   * - mismatch_alpha0 to 3, mid window
     - +1.3 to +1.8 points
     - +2.4 to +2.9 points
   * - skew_ps, skew_worst_ps
     - +3.3, +12.8 ps
     - -0.6, +1.9 ps
   * - overlap_ps
     - -0.6 ps
     - +17.5 ps
   * - overlap_net_fc
     - +1.1 fC
     - +0.7 fC
   * - iosc at the three points
     - under 0.03 %
     - -0.6 to -0.7 %

The running figures themselves depend on where the events fall in the
oscillator's cycle: at tt, moving every event by 0.77 ns (half a period)
moved ratio_alpha{a}_low and _high by up to 1.3 %, mismatch_worst_pct by
3.5 points and skew_worst_ps by 7.9 ps, but the mid-window figures by
0.1 point. The clamped deck reads the ratio within 1.6 % of the running
one and the mismatch 1.3 to 2.9 points higher, the direction that the spur
estimate takes as worse. With the old deck's windows and 22 ns event
spacing on the clamped oscillator (tt), the new deck agreed within 0.4 %
on the ratio and 0.45 point on the mismatch, so the difference is the
clamp itself. Events 13 ns apart were tried first and moved the down
pulse's charge by 1.5 fC, because the dummy follower has not settled, so
the spacing stayed at 22 ns. The overlap at fs_cold (199.6 ps clamped
against 182.1 ps running, 192.0 ps on the detector deck) was not traced.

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
DR3, DR12 and BR2). It holds the blocks of pll_core other than the
dividers: pll_detector with its receivers, both pumps, pll_bias,
pll_transconductor, pll_oscillator and pll_buffer, at N = 16 with alpha
code 2 and icode 3, the register defaults at N = 16. The reference comes
from 50 ohm with a 0.5 ns edge, and fb from an inverter of the counter's
output size.

An operating point at the start reads the control window from the bench's
own pll_bias: vpreset_low and vpreset_high as measured, divided in three
for the four vctrl levels. The oscillator then runs with the pumps off.
The four levels find the band (3, or 2 where band 3 is above 600 MHz at the
bottom tap) and the lock point, and two steps 20 mV either side of it give
Kinc and refine the lock point. When 600 MHz lies outside the window in the
band kept, the run ends with a message and prints no figures. The pump runs
then hold vctrl at the lock point through 1 kohm and clamp the oscillator's
outputs through 1 ohm, which stops it while its input mirror carries the
lock current. fb lags and leads ref by about 150 ps, then sits at the
interpolated zero of the integral pump's net charge, and once more at the
zero refined from that run. Each pump run is the first reference period
after its operating point, with the comparison 5 ns in. The static phase
error is the zero, at the detector's pins. The spur is 20 log10(Kinc I1 /
(2 fref)), I1 being the fundamental of the current into the oscillator over
the period of the last run. The runs also give the spur's terms: eps_p, tr
and tskew from a fit of the proportional pump's charge to the up and down
widths, and alpha f (dt + eps_p tr + tskew) as spur_terms, with dt the
width difference that the pumps see.

Results
~~~~~~~

Nominal devices and ten samples at each corner, by ``signoff sim
signoff/pll.toml pump --corner X --samples 0`` and ``--samples 10`` at
88a4242 (schematic, with the oscillator from its drawn layout).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
   * - band (nominal)
     - 3
     - 3
     - 2
     - 2
   * - static_phase_error_ps, nominal
     - 9.7
     - 3.7
     - 1.9
     - 8.7
   * - static_phase_error_ps, ten samples
     - 2.2 to 27.1
     - 2.7 to 29.3
     - 0.6 to 15.1
     - 1.1 to 22.3
   * - spur_dbc, nominal
     - -53.7
     - -49.3
     - -51.1
     - -56.6
   * - spur_dbc, ten samples
     - -61.3 to -48.5
     - -56.2 to -44.1
     - -56.3 to -46.8
     - -68.4 to -51.0
   * - lock_vctrl_v, nominal and samples
     - 0.779; 0.724 to 0.804
     - 0.959; 0.893 to 0.997
     - 0.861; 0.813 to 0.880
     - 0.722; 0.680 to 0.749
   * - kinc_mhz_per_ma, nominal and samples
     - 761; 713 to 776
     - 641; 581 to 643
     - 669; 547 to 667
     - 643; 628 to 672
   * - tr_ps, nominal and samples
     - 187; 180 to 194
     - 229; 223 to 250
     - 147; 141 to 155
     - 177; 174 to 182
   * - eps_p, nominal and samples
     - -0.043; -0.074 to -0.020
     - -0.007; -0.034 to 0.012
     - -0.060; -0.082 to -0.040
     - -0.055; -0.079 to -0.037
   * - tskew_ps, nominal and samples
     - -3.7; -7.3 to 0.5
     - -11.4; -17.9 to -6.9
     - -1.4; -4.2 to 1.2
     - -2.2; -5.1 to 3.5
   * - pump_offset_ps, nominal and samples
     - -3.3; -15.8 to 7.8
     - -18.0; -44.5 to 0.9
     - -7.0; -18.4 to 1.2
     - 0.6; -10.5 to 8.8

The worst samples are tt sample 7 and ss_hot sample 7 for the static phase
error (27.1 and 29.3 ps against 200 ps) and ss_hot sample 5 for the spur
(-44.1 dBc against -35 dBc). At fs_cold the bench prints no figures (see
below). Each run took 54 to 60 s at tt and ss_hot on a machine loaded to
about 5, and 64 to 83 s at sf_hot and ff_cold, where band 3 starts above
600 MHz at the bottom tap and the window is swept a second time in band 2.

Run time
~~~~~~~~

The earlier bench ran each of the four pump runs for 3.5 reference periods
and integrated the last two. The present one runs one period from the
operating point, whose state is that of the quiet end of a period, because
the tails of a comparison die out well within one. This was checked on the
design at 3a68599 by running the earlier deck and the present deck, its
levels forced to the earlier 0.5 and 1.2 V, on the same corner and sample
headers, two at a time on a shared machine (load 5 to 8). The stated
tolerance is 3 ps on the static phase error, 0.5 dB on the spur and 5 ps
on tr.

.. list-table::
   :header-rows: 1

   * - Case
     - static_phase_error_ps, earlier / present
     - spur_dbc, earlier / present
     - tr_ps change
     - CPU (s), earlier / present
   * - tt, nominal
     - 9.79 / 9.69
     - -53.83 / -53.69
     - +2.8
     - 72.7 / 40.3
   * - tt, sample 1
     - 7.93 / 6.76
     - -48.37 / -48.40
     - +3.7
     - 76.0 / 41.6
   * - tt, sample 2
     - 5.92 / 5.26
     - -47.98 / -47.83
     - +2.5
     - 71.4 / 38.2
   * - tt, sample 3
     - 10.11 / 9.47
     - -52.86 / -52.83
     - +2.7
     - 69.0 / 43.9
   * - ss_hot, nominal
     - 5.53 / 5.84
     - -50.45 / -50.50
     - +2.1
     - 64.2 / 40.3
   * - ss_hot, sample 1
     - 22.26 / 21.82
     - -45.59 / -45.58
     - +1.6
     - 70.8 / 44.1
   * - ss_hot, sample 2
     - 14.86 / 15.22
     - -48.75 / -48.74
     - +1.3
     - 62.4 / 42.7
   * - ss_hot, sample 3
     - 10.66 / 11.00
     - -49.74 / -49.78
     - +1.9
     - 61.4 / 41.7

Every case is within the tolerance: the static phase error within 1.2 ps,
the spur within 0.15 dB, and tr reads 1.3 to 3.7 ps wider in the first
period. The run takes 0.53 to 0.68 of the earlier CPU. On a quiet machine
the present deck took 40 s at tt (``ngspice -b`` by hand) against 80 s for
the earlier one.

Reading the levels at the taps moves the window's ends by up to 61 mV at
1.71 and 1.89 V. Kinc comes from two six-period windows 40 mV apart that
begin 5 ns after a step, while the oscillator's frequency is still settling
by about 1 %, so moving the levels moves the gain run's points and the Kinc
read from them. On the design at 3a68599, with the same headers, Kinc moved
by up to 5 % (ss_hot nominal: 611 to 641 MHz/mA, lock point 5.7 mV higher,
spur 0.5 dB higher), and the static phase error by at most 0.11 ps.

Planted slip
~~~~~~~~~~~~

The up source written with the width of one finger (tests/faults) is aimed
at the row integral_mismatch on the integral pump bench, which the fault
stage reruns at five corners in about two and a half CPU-minutes. On a
patched copy of the tree at e138156, ``signoff sim signoff/pll.toml
integral_pump`` at the five corners gave 94.9 to 108.3 % (the up source
carrying 32 to 41 % of the down current), against at most 5 %. The static
phase error still moves with it: the pump deck at e138156 on the same
patch, at ss_hot sample 7 (run by hand with that sample's header and the
patched cell), gave 512.9 ps and a spur of -26.8 dBc.

fs_cold
~~~~~~~

In all eleven runs at fs_cold (nominal and ten samples, 88a4242) band 3
stays below 600 MHz at the top tap of 1.14 V: the nominal run reaches 571.2
MHz, and the samples 554.9 to 598.1 MHz. The run then ends after 17 to 21 s
without figures, so both rows fail there until the oscillator's range at
fs_cold is restored (see the failure note on the pump bench's target at
fs_cold). To see the pump and detector there all the same, the samples were
run by hand on a copy of the deck at e138156 with its top level forced to
1.2 V. Two of the eleven runs then locked: sample 4 gave 16.9 ps and -45.2
dBc, and sample 5 gave 51.3 ps and -36.3 dBc, 1.3 dB from the limit (see
the failure note on the down switches at the top of the window).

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
code input is driven by an inverter from a pwl or a level. Every control
edge (osc_enable, div_reset, hold_n and pump_enable) lands release_delay
after its launching reference edge, a parameter of the deck that is 0.3 ns,
an estimate of the logic's clock-to-output delay, until the routed logic's
delay at the flow's slow corner is put in its place. The reference has
0.5 ns edges (10 to 90 %) behind 50 ohm. An op at the start reads the
ladder taps of pll_core's own pll_bias, and the window of the tuning search
runs from vpreset_low to vpreset_high of that corner (printed as
vpreset_low_v and vpreset_high_v). The deck makes four kinds of run in one
ngspice session:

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

Every run with the oscillator on steps at 20 ps at most, and the standby
run at 5 ns at most. These steps were checked against 10 ps and 1 ns, the
deck's steps at 88b2d5f, by ``signoff sim signoff/pll.toml standby_exit``
at 88b2d5f and ngspice on the same prepared decks with the coarser steps,
at tt and ss_hot. The tolerances are 50 ps on the first and second
comparisons, the pulse widths and release_to_clock_ps (3 % of a 600 MHz
period, the step by which the release's place in the cycle moves the first
comparison), 0.1 point and 0.05 ns on the restart curve, 0.05 mV on the
vctrl steps and 3 mV on vctrl_lock_v. The coarser step reads the oscillator
about 0.15 % fast, and the search takes that up in vctrl.

.. list-table::
   :header-rows: 1

   * - Figure, 20 ps minus 10 ps
     - tt
     - ss_hot
   * - vctrl_lock_v (mV)
     - -1.4
     - -2.1
   * - first_comparison_ps, second_comparison_ps
     - +16.2, +7.9
     - +46.2, +31.6
   * - up_width_ps, dn_width_ps
     - +16.7, +0.8
     - +48.3, +0.8
   * - release_to_clock_ps
     - +17.7
     - +47.4
   * - restart_error_pct_0 to 7, largest
     - 0.051
     - 0.087
   * - restart_time_ns_0 to 7, largest
     - 0.022
     - 0.047
   * - vctrl_gate_step_mv, vctrl_step_mv
     - +0.021, +0.012
     - +0.027, +0.033
   * - lock_phase_ps, f_lock_mhz
     - -1.6, +0.05
     - +0.5, +0.03
   * - vctrl_droop_rate_uv_us
     - 0
     - 0
   * - CPU of the deck (s), 10 ps then 20 ps
     - 305, 191
     - 359, 200

The two runs of each corner ran one after the other on the shared machine.
The deck at 3a68599, with constant window ends, took 372 s at tt by
``signoff sim``, and the committed deck at c824d84 took 273 s at tt by
``signoff sim`` under a heavier load of other simulations. The deck stays
above its aim of about 90 s. The exit and lock-like runs (about 170 ns
each) are fixed by the sequence that they measure, and the lock-like run
repeats the last tuning run up to its pumps-on edge. The tuning runs (four
of 85 ns at tt and at ss_hot) read the restarted oscillator from 60 ns,
because that is the state whose vctrl the exit run starts from. A run
started from the running oscillator's operating point reads about 1 %
faster at the same vctrl (605.9 against 599.9 MHz at tt, 10 ps), which
would move the first comparison by about 1 % of a reference period
(270 ps, estimated and not run), so it was not used.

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
The model's relock takes the measured step as it is (Use in the loop
model, below).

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

Use in the loop model
~~~~~~~~~~~~~~~~~~~~~

The characterisation of bench model reads five figures of this deck into
the parameter set of its corner, and the per-cycle loop applies them when
the oscillator starts again after it has run, that is at every standby
exit. A cold start takes the restart curve alone. A set that lacks
gate_vctrl_step_v or restart_offset is refused at a restart.

.. list-table::
   :header-rows: 1

   * - Deck figure
     - Parameter
     - Use in the per-cycle loop
   * - restart_time_ns_K, restart_error_pct_K
     - restart_time_s, restart_error
     - frequency scaled by one plus the curve's error from osc_enable
   * - restart_offset_pct
     - restart_offset
     - frequency scaled by one plus the offset from osc_enable, so that
       the curve runs against the locked frequency; held until the
       oscillator is next stopped
   * - vctrl_gate_step_mv
     - gate_vctrl_step_v
     - added to vctrl as hold_n and pump_enable rise
   * - first_comparison_ps
     - first_comparison_s
     - the first fb rise after the counter's release, against its
       reference edge
   * - vctrl_step_mv
     - first_vctrl_step_v
     - added to vctrl at the first comparison, in place of that
       comparison's integral charge

The offset is held after the restart curve ends because the deck does not
follow it past the release, so the loop must take it up through its
integral path. The first fb rise is placed at the frequency of the release
and moved again when the gate step changes the frequency, because the
deck's first_comparison_ps already holds the effect of that step. The deck
runs at N = 16 alone, and the model applies the same figures at every
ratio.

The relock of the model bench comes from ``model.cycle_loop.relock``, which
starts from a lock point (ratio, band and vctrl) held through a standby of
a given length at a corner's parameter set. It drives the logic's wake
sequence and times the relock from the edge that takes the standby release
to the first reference cycle from which the mean output frequency of every
cycle stays within 1 % of N fref. Row relock reads the worst of the five
ratios, each from its lock point in the band that the search keeps, after
50 us of standby with the register defaults. The logic's own relock case
in Icarus is printed beside it as nN_relock_logic_us.

The table below gives the figures of ``signoff sim signoff/pll.toml model``
at ss_hot (at b048c97) and at tt (at edd9900). The relock before the terms
is that of the logic's relock case at 25c0577 on the same parameter sets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - vctrl_gate_step_mv, vctrl_step_mv
     - +0.63, +1.05
     - -1.22, +0.83
   * - restart_offset_pct, first_comparison_ps
     - -0.056, 2751
     - -0.133, 2627
   * - relock at N = 8, 10, 12, 14, 16 before the terms (us)
     - 0.24 at every ratio
     - 0.24 at every ratio
   * - nN_relock_us at N = 8, 10, 12, 14, 16, and relock_us
     - 0.24 at every ratio, 0.24
     - 0.24 at every ratio, 0.24
   * - nN_relock_logic_us at N = 8, 10, 12, 14, 16
     - 0.24 at every ratio
     - 0.24, 0.24, 0.213, 0.24, 0.24
   * - nN_relock_oscillator_error_pct, largest magnitude
     - +0.35 (N = 8)
     - -0.32 (N = 10)
   * - nN_relock_error_pct, largest
     - +5.2 (N = 12)
     - +4.9 (N = 12)

The mean output frequency of the cycle after the first comparison runs 4
to 5 % fast at both corners, from the proportional pump's phase kick on
a first comparison some 2.7 ns late. That kick, not the standby exit
terms, sets the relock of nine reference cycles (0.24 us). The terms
measured at this deck's present circuit are a few times smaller than the
design review's (vctrl_gate_step_mv -6.85 mV and vctrl_step_mv -3.03 mV
at ss_hot then), so they leave the relock unchanged at both corners.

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

Skewed crossings
----------------

Each block's shortest bench was run once, outside CI, at the two crossings of
the skewed corners: fs at 125 C (1.71 V, high R and C) and sf at -40 C
(1.89 V, low R and C), by ``signoff sim signoff/pll.toml BENCH --corner
fs_cold --at temp=125`` and ``--corner sf_hot --at temp=-40`` at 5e196f0,
on the schematic with the drawn oscillator where the bench holds it. The
oscillator's tuning at the same crossings is in Oscillator tuning. No block
stopped working at either crossing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - fs, 125 C
     - sf, -40 C
   * - bias
     - start-up (ns)
     - 96.3
     - 49.3
   * - bias
     - iref_osc (uA)
     - 38.0
     - 73.7
   * - bias
     - vpreset_low, vpreset_high (V)
     - 0.451, 1.200
     - 0.498, 1.327
   * - bias
     - power (mW)
     - 0.57
     - 1.00
   * - transconductor
     - gm (mS)
     - 0.575
     - 0.832
   * - transconductor
     - iosc compliance at the window top (%)
     - 2.81
     - 0.50
   * - buffer
     - duty cycle at 600 MHz (%)
     - 49.11
     - 51.73
   * - buffer
     - delay (ps)
     - 352
     - 266
   * - divider
     - Gray delay, worst ratio (ps)
     - 567
     - 478
   * - divider
     - stray states that never return
     - 0
     - 0
   * - detector
     - up/down overlap (ps)
     - 203.8
     - 169.0
   * - detector
     - ref-to-fb skew, worst edge (ps)
     - 29.6
     - 34.6
   * - integral_pump
     - mismatch_max_pct (row integral_mismatch, at most 5)
     - 1.86
     - 2.58
   * - integral_pump
     - hold gate, worst over the window (kohm)
     - 0.66
     - 0.82
   * - proportional_pump
     - ratio_to_alpha_min, max (rows 0.64 to 1.10)
     - 1.039, 1.075
     - 0.963, 1.019
   * - proportional_pump
     - up/down mismatch, worst code and point (%)
     - 11.9
     - 4.8
   * - proportional_pump
     - skew, worst (ps)
     - -43.6
     - -28.8
   * - standby_exit
     - first comparison (ps)
     - 1417
     - 2621
   * - standby_exit
     - vctrl step as the loop closes (mV)
     - -3.32
     - 3.00
   * - standby_exit
     - restart error at the last point (%)
     - -1.30
     - -0.20

The proportional pump's mismatch at fs, 125 C repeats the block budget that it
misses at the signed corners (Proportional pump). The first comparison carries
the routed release delay of 2.495 ns that the deck now takes. Every other
figure lies within its block budget of the architecture.
