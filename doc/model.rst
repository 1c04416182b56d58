Loop model
==========

The loop model describes the PLL once per reference cycle. Its parameters
are measured at each corner by block decks run through the corner's header
and netlist, which holds the extraction of the drawn pll_oscillator and the
schematic of every other cell. From them the model gives the closed-loop
bandwidth and phase margin at every ratio and band that serves it, the
phase noise and jitter at every ratio, and, through the logic in Icarus, the
cold lock and the relock at every ratio. Bench model of signoff/pll.toml
(``.venv/bin/python -m benches.model_bench``) does all of this at one corner,
characterising afresh on every run.

Loop equations
--------------

The phase error of reference cycle k is e(k) = t_fb(k) - t_ref(k) in
seconds, positive when fb is late. The model uses the per-cycle equations

.. code-block:: text

   vctrl(k+1) = vctrl(k) + Ii e(k) / Ci
   t_fb(k+1)  = t_fb(k) + (N - Kinc Ip e(k)) / f(iin(vctrl(k+1)))

with Ip = rho(alpha, iin) iin the proportional pulse current, rho the
measured pulse current over iosc at that input current (Pulse ratio at the
operating point), Ii the mean of the integral source and sink, and
Kinc = df/diin of the band at its operating point. The new vctrl sets the
very next period, so the integral path has no delay beyond its accumulator.

Linearised about f0 = N fref, with f moving by Kinc Gm per volt, the
open-loop gain from the phase error to the feedback time is

.. code-block:: text

   L(z) = g / (z - 1) + a z / (z - 1)^2
   g = Kinc Ip / f0                        proportional gain a cycle
   a = Tref Kinc Gm Ii / (f0 Ci)           integral gain a cycle

With a linear oscillator g equals alpha, and in general it is
alpha Kinc/Kavg. The continuous crossover is g fref in rad/s, and the
integral zero lies at a/g^2 of it. The proportional term carries the
half-period delay of the sample, which takes about 7 degrees from the
phase margin at g = 0.25.

For a 20 ps reference step the linear model follows the logic's per-cycle
loop (model/cycle_loop.py) within 1 % of the step over 60 cycles, on a
linear and on a bent tuning table (tests/test_zdomain.py).

The closed-loop bandwidth is the lowest frequency at which
\|L/(1+L)\| falls to -3 dB. The phase margin is 180 degrees plus the phase
of L where \|L\| = 1, the worst over the crossings. Both are evaluated at
z = exp(j 2 pi f / fref) below half the reference frequency. A loop whose
closed-loop poles leave the unit circle gives no figure, and the bench
exits with an error. For the noise, oscillator sources are shaped by
\|1/(1+L)\|^2 and input-referred sources by \|N L/(1+L)\|^2.

Operating points
----------------

The control window is the span that the band search and the integral pump
reach at the corner. The preset ladder in pll_bias divides vdd, so its taps
move with the supply. The tuning deck therefore first solves the operating
point of its own pll_bias instance and prints the taps (vpreset_low_v,
vpreset_mid_v and vpreset_high_v), and places its points between the low
and the high tap. The window of the parameter set is that span, and its
presets are the three taps, so the serving bands, the band search's mid
preset and reach count, and the per-cycle loop's presets are all those of
the corner. The integral pump deck prints no compliance limit, so nothing
narrows the window below the taps. The ladder's taps sit at 0.263, 0.483
and 0.702 of vdd, and bench bias at e0177d9 reads them as below.

.. list-table::
   :header-rows: 1

   * - Corner (vdd)
     - vpreset_low_v
     - vpreset_mid_v
     - vpreset_high_v
   * - tt (1.80 V)
     - 0.474
     - 0.869
     - 1.264
   * - ss_hot (1.71 V)
     - 0.451
     - 0.825
     - 1.200
   * - ff_cold (1.89 V)
     - 0.498
     - 0.912
     - 1.327
   * - fs_cold (1.71 V)
     - 0.450
     - 0.825
     - 1.200
   * - sf_hot (1.89 V)
     - 0.498
     - 0.912
     - 1.327

The runs at ab9fc65 in this document were made on the earlier ladder, whose
taps read 0.500, 0.850 and 1.200 V at tt, 0.475, 0.807 and 1.139 V at
ss_hot, 0.475, 0.807 and 1.140 V at fs_cold and 0.525, 0.892 and 1.259 V at
sf_hot. Runs made before 0a38118 used fixed presets of 0.5, 0.85 and
1.2 V.

Each band's tuning table holds the oscillator input current and frequency
at eight control voltages, denser at both ends of the window, where the
oscillator bends most. The model fits cubic splines of f against iin and of
iin against vctrl, solves for the current and voltage at N fref, and takes
Kinc and Gm as the splines' slopes there. Kavg is f0/iin.

On the schematic, before the oscillator was drawn and with the window at
0.5 to 1.2 V, Kinc/Kavg ranged over each band's whole window as below (from
the parameter sets of the corner runs in Figures at the corners, through
zdomain.linearity_range, which the bench prints as
band{b}_kinc_over_kavg_min and _max). Band 3 fell under the 0.85 that the
architecture allows at the bottom of its window at every corner, and band 0
did at ff_cold. Of the operating points that served a ratio, only those of
band 3 at ss_hot lay under 0.85 (0.823 to 0.826 at N = 12, 14 and 16), and
the bandwidth and phase margin rows held with them (Kinc/Kavg under 0.85 in
band 3 at ss_hot). The drawn oscillator at the present taps reads 0.76 to
0.81 at the top of band 3's window at the five corners (Block bench
records, Oscillator tuning, hand runs at e0177d9).

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - 0.933 to 0.982
     - 0.874 to 0.973
     - 0.776 to 1.003
   * - 1
     - 0.939 to 0.960
     - 0.876 to 0.962
     - 0.895 to 0.986
   * - 2
     - 0.885 to 0.928
     - 0.855 to 0.903
     - 0.901 to 0.930
   * - 3
     - 0.807 to 0.897
     - 0.787 to 0.829
     - 0.827 to 0.903

A band serves a ratio at a corner when its measured range, between the
corner's low and high preset taps, contains N fref. The bandwidth and
phase margin rows are judged over every ratio and every band that serves
it. The phase noise is taken in the band that the band search keeps at
N = 16, the one whose frequency at the mid preset lies nearest 600 MHz. On
the schematic at tt, with the mid preset at 0.85 V, that was band 2
(481 MHz at the mid preset against 730 MHz in band 3). On the drawn
oscillator the search kept band 3 at tt and ss_hot and band 2 at ff_cold
in the runs on the earlier ladder (bench model at 8921912 and ab9fc65,
bench loop at fcb70b5 and 038ad28).

Characterisation
----------------

model/characterise.py replaces the ``.include ../spice/...`` lines of each
block bench deck with the corner's header and netlist and reads its
``name = number`` lines strictly. A missing, doubled or unparsed figure
fails the bench. The decks share nothing, so they run two at a time, each
as its own ngspice process with one thread, longest first (standby exit,
tuning, proportional pump, integral pump, detector), and a failure of any
of them fails the bench. Two at a time keeps a two-core machine from being
oversubscribed. Each run's CPU time is taken from its own process, so runs
made side by side are counted apart. The model bench runs every part. The
loop bench asks only for the parts that the loop needs (tuning, both pumps
and the detector).

.. list-table::
   :header-rows: 1

   * - Part
     - Deck
     - Figures read
     - Parameters
   * - tuning
     - benches/tuning_curve.sp: bias, transconductor, oscillator, buffer
       and prescaler, every band at eight points of vctrl between the
       bias's own low and high preset taps
     - vpreset_low_v, vpreset_mid_v, vpreset_high_v, vctrl_p{k}_v,
       f_band{b}_p{k}_mhz, iin_band{b}_p{k}_ma
     - bands (vctrl_v, iin_a, f_hz), window_v, preset_v
   * - proportional
     - benches/proportional_pump.sp: bias, transconductor with its real
       itrack, the oscillator in band 3 with its buffer, its outputs
       clamped so that its input mirror carries iosc at the operating
       point, pulses from pll_detector, every alpha code
     - ratio_alpha{a}, mismatch_alpha{a}_pct (mid window), and at
       k = 0, 1, 2 across the window pulse_vctrl_p{k}_v, pulse_iin_p{k}_ma
       and ratio_alpha{a}_p{k}
     - proportional_ratio, proportional_mismatch, pulse_iin_a,
       pulse_ratio
   * - integral
     - benches/integral_pump.sp: static copy for the currents, Ci and
       leakage, and a pulsed copy driven by pll_detector with equal ref and
       fb for the net charge at both ends of the window, at the taps of
       its own pll_bias
     - i_up_code{c}_ua, i_dn_code{c}_ua, net_charge_code{c}_low_fc,
       net_charge_code{c}_high_fc, leak_hold_na, ci_pf
     - integral_up_a, integral_down_a, integral_offset_c,
       integral_offset_high_c, hold_leakage_a, ci_f
   * - detector
     - benches/detector.sp
     - overlap_ps
     - overlap_s
   * - standby
     - benches/standby_exit.sp
     - first_comparison_ps, vctrl_step_mv, restart_time_ns_{K},
       restart_error_pct_{K} for K = 0 to 7
     - first_comparison_s, first_vctrl_step_v, restart_time_s,
       restart_error

The proportional deck takes itrack from the real transconductor, so the
tracking mirror's ratio shows in ratio_alpha. The integral deck's equal
pulses last one detector overlap, so their net charge also holds
(Iup - Idn) times the overlap. That part is taken out, because the loop
equations carry the DC mismatch on their own, and the rest is the switch
charge Qoff.

Pulse ratio at the operating point
----------------------------------

The pulse current over iosc moves across the window, because the pump's
sources sit at different headroom as iin rises. The proportional deck
prints the ratio of every alpha code at three points across the window
(bottom, middle and top) with the input current there. The model takes the
ratio at each operating point's input current by linear interpolation
between those points, held at the end values beyond them, both in the
sampled loop and in the per-cycle loop. The mid-window ratio
(ratio_alpha{a}) is kept in the set as proportional_ratio. A set written
before the points were measured has none and falls back to it. Such a set
predates the deck that prints them, so its stamp no longer matches the
sources.

Every part of the bench is needed. A missing deck, figure or module, a
failed noise estimate or a failed Icarus run fails the bench, and no figure
is left unmeasured. jitter_ps comes from model/noise_estimate.py, and lock_us from
model/rtl_loop.py, which runs the logic in Icarus under
cocotb around the per-cycle loop with the corner's parameter set, so the
logic's own sequence sets it. The logic runs in Icarus beside the noise
decks, because neither needs the other.

The bench writes the parameter set to parameters.json in its run folder,
with the time that the run started. ``make corner-cases`` runs the bench at
tt, ss_hot, ff_cold, fs_cold and sf_hot in one signoff sim, which runs the
corners side by side, and copies each set to tests/cases/corner_CORNER.json
with generated_by set to "make corner-cases". The logic bench and the
choice of register defaults use these sets.

The copy (``python -m model.parameters``) stamps each set with the commit
(git rev-parse HEAD), whether any stamped file differed from that commit,
and a sha256 over every file that git tracks under spice/, benches/ and
layout/, taken in path order as its path, its size and its contents in the
working tree. layout/ is stamped with the others because the oscillator is
simulated from its drawn layout. The copy refuses a run that started before
the newest of those files was written. tests/test_corner_sets.py fails for
any of the five corners whose set is missing, carries no stamp or whose
hash differs from that of the present sources, so the sets must be written
again after every change to a circuit, a deck or the layout. tests/cases/straight_line_tt.json, written by
tests/cases/straight_line_tt.py, holds straight tuning lines between band
ends from an earlier tuning bench run at tt. It serves only the unit tests
of the per-cycle loop and of the expected band, whose figures are worked
out by hand.

Register defaults
-----------------

The register block holds an alpha code and an icode for each ratio, and
model/registers.py reads their defaults from rtl/pll_pkg.sv (ALPHA_DEFAULT
and ICODE_DEFAULT, indexed by ratio code). registers.choose picks them over
the parameter sets of all five corners. A pair is considered only if it
meets these bounds:

* The bandwidth lies within 1 to 2.8 MHz and the phase margin is 58 degrees
  or more at every corner and in every band that serves the ratio.
* An alpha above 4/16 keeps alpha Kinc/Kavg at most 0.30 at every corner in
  the band that the search keeps.
* The per-cycle loop (model/cycle_loop.py), started at the middle preset in
  the band that the search keeps, brings the output within 0.1 % of N fref
  within LOCK_CYCLES (128) of the logic's package at every corner.

The 2.8 MHz and 58 degree targets lie inside the specification's 3 MHz and
55 degrees, so that a default does not sit on a row that a later corner set
can move by a few tenths. The last bound keeps the lock flag from rising on
a loop that is still pulling in (Lock flag before the loop had settled at
N = 10). alpha is the largest that leaves a pair at every ratio, because a
wider loop suppresses more of the oscillator's noise. The reference spur
grows with alpha, and the ratio bench measures it at every ratio on
transistors. icode then places the integral zero nearest a quarter of the
crossover.

``python -m model.registers SET...`` prints the choice over the parameter
sets given. The table below is its output over the sets that the model
bench wrote at 49af5cb (``signoff sim signoff/pll.toml model --corner
tt,ss_hot,ff_cold,fs_cold,sf_hot``), in pure Python with no simulation
(19 s of CPU). Those sets were characterised on the drawn oscillator's
extraction. Bandwidth and phase margin are the extremes over every corner
and serving band, and the settle column is the worst corner's count of
reference cycles in the per-cycle loop. Ii is the nominal integral current
of the icode, 2.9 uA at fs_cold to 6.1 uA at sf_hot for icode 1.

The stamped corner sets in tests/cases, which ``make corner-cases`` wrote at
63db7cb from the same sources, give the same table to the last digit.

.. list-table::
   :header-rows: 1

   * - N
     - alpha code (alpha)
     - icode (Ii)
     - Bandwidth (MHz)
     - Least phase margin (deg)
     - a/g^2, geometric mean
     - Settle (cycles)
   * - 8
     - 1 (4/16)
     - 1 (4 uA)
     - 1.83 to 2.30
     - 62.4
     - 0.19
     - 96
   * - 10
     - 1 (4/16)
     - 1 (4 uA)
     - 1.78 to 2.30
     - 60.2
     - 0.22
     - 77
   * - 12
     - 2 (5/16)
     - 1 (4 uA)
     - 2.10 to 2.64
     - 67.0
     - 0.13
     - 95
   * - 14
     - 2 (5/16)
     - 1 (4 uA)
     - 2.10 to 2.63
     - 65.2
     - 0.14
     - 102
   * - 16
     - 2 (5/16)
     - 1 (4 uA)
     - 2.05 to 2.59
     - 66.0
     - 0.14
     - 80

Every pair that meets the bandwidth bound and 55 degrees at all five
corners has icode 0 to 2. At these small icodes the integral path is slow,
and with the lock detector at 64 cycles no pair at any ratio settled in
time (the fastest, alpha 4/16 and icode 2 at N = 8, took 76 cycles at
fs_cold). 96 cycles would still leave N = 14 without a pair, because its
fastest, alpha 5/16 and icode 1, takes 102 cycles at fs_cold. LOCK_CYCLES
is therefore 128, which the detector's 7-bit count holds, and it costs 64
reference cycles (1.7 us) of cold lock.

The 58 degree target moves N = 8 from icode 2 (55.5 degrees at sf_hot) to
icode 1. At N = 10, 5/16 is refused because alpha Kinc/Kavg reaches 0.305
in band 0 at ff_cold, where the search keeps band 0 for N = 10. At N = 12,
5/16 is now allowed (at most 0.291, band 1 at ff_cold), and at N = 12 to 16
the zero lies between 0.13 and 0.14 of the crossover, below the quarter
that critical damping would take. icode 2 there takes the greatest
bandwidth to 2.87 to 2.91 MHz at sf_hot, over the 2.8 MHz target, because
the integral current of every code is about 45 % above tt at that corner.

Figures at the corners
----------------------

These figures are from the schematic at the three corners of that time,
before the oscillator was drawn, with the window fixed at 0.5 to 1.2 V, the
lock detector at 64 cycles and the register defaults of that time (alpha
5/16 at N = 16 and 4/16 elsewhere, icode 3 at N = 8 and 16 and 2
elsewhere). Register defaults gives the bandwidth and phase margin of the
present pairs over the sets of 49af5cb, and the README's Results table the
rows of the sign-off run at a59a31b with the drawn oscillator.

The figures below come from bench model as ``make corner-cases`` ran it
(``signoff sim signoff/pll.toml model --corner tt,ss_hot,ff_cold``). They
are from the model, with parameters measured on the schematic by the block
decks of the same run, which also wrote the corner sets of that time in
tests/cases. The whole sign-off run of .ci/run on a clean clone of main at
20c7103 printed the same figures for every row. Its standby exit deck
stepped at 10 ps at most (the note on standby exit readings that rang at 33
ps), and the first comparison and vctrl step in the last row are from that
run; ``make corner-cases`` gave -403, -0.14; -174, -3.96 and -494, -0.46
with the deck at its old steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Specification
   * - bandwidth_min_mhz
     - 2.00
     - 1.91
     - 2.10
     - at least 1
   * - bandwidth_max_mhz
     - 2.57
     - 2.38
     - 2.78
     - at most 3 (2.8 as the design target)
   * - phase_margin_min_deg
     - 63.8
     - 64.9
     - 58.2
     - at least 55
   * - jitter_ps, 10 kHz to 15 MHz at 600 MHz
     - 6.7 (band 2)
     - 11.9 (band 3)
     - 5.6 (band 2)
     - at most 15
   * - lock_us, worst over the five ratios
     - 13.17
     - 13.01
     - 13.01
     - at most 40
   * - relock_us
     - 0.053
     - 0.080
     - 0.053
     - at most 1 (0.5 as a stretch)
   * - proportional_ratio at alpha codes 0 to 3
     - 0.189, 0.254, 0.313, 0.370
     - 0.199, 0.264, 0.332, 0.399
     - 0.190, 0.247, 0.310, 0.367
     -
   * - Ci (pF), overlap (ps), hold leakage (nA)
     - 10.51, 183, 0.0001
     - 11.76, 233, -0.19
     - 9.32, 147, 0.0004
     -
   * - first comparison (ps), vctrl step across it (mV)
     - -360, -0.11
     - 932, -3.03
     - -283, -0.27
     -

lock_us is 13.01 us at every ratio and corner except N = 16 at tt
(13.17 us), where the lock flag came six reference cycles later.

jitter_ps is an estimate from simulated sensitivities and device noise
(.noise at the oscillator's bias points and its impulse sensitivity), not
from a noisy run. It is taken at the register defaults for N = 16 in the
band that the search keeps, at vctrl 1.090, 0.848 and 0.750 V. The
proportional pump in its .noise deck runs at the register default alpha
code of the ratio, and its overlap noise lasts the detector overlap that
the detector deck measures at the corner (jitter_alpha_code and
jitter_overlap_ps). The line printed beside the figure states these and the
reference and divider assumptions of the Phase noise and jitter document.
The figures in this section were made before that, with alpha code 1 and a
300 ps overlap at every corner. Its sources
and method are given in the Phase noise and jitter document. Its bench
(oscillator_noise) closes the loop with a fixed gain and runs in band 3
wherever band 3 reaches 600 MHz, so its totals differ from these.
``make noise-plot`` runs bench model at tt and copies its plot to
doc/phase_noise.png. The plot in doc/ was drawn by ``make datasheet`` from
bench model at tt in the sign-off run at a59a31b, at the register defaults
of that run for N = 16 in the band that the search kept.

relock_us is the worst relock of the five ratios. The per-cycle loop's
relock (cycle_loop.relock) starts each ratio at its lock point in the band
that the search keeps, holds standby for 50 us and applies the standby exit
deck's terms against the locked frequency: the vctrl step as hold_n and
pump_enable rise, the first comparison's time and vctrl step, and the
restart curve scaled by the restart's frequency offset (Block bench
records, Standby exit). The logic's own standby exit in Icarus prints its
relock beside it. The per-cycle loop, like the standby exit deck, takes every
code from the logic 2.495 ns after its clock edge, the routed release delay
at the flow's slow corner (Logic flow document). In the runs of this
section both took 0.3 ns.

Every ratio and serving band at the register defaults of that run, from
the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - N
     - Band
     - vctrl (V)
     - Kinc/Kavg
     - g
     - a
     - Bandwidth (MHz)
     - Phase margin (deg)
   * - tt
     - 8
     - 0
     - 1.004
     - 0.948
     - 0.240
     - 0.0196
     - 2.23
     - 65.9
   * - tt
     - 8
     - 1
     - 0.803
     - 0.959
     - 0.244
     - 0.0232
     - 2.34
     - 63.8
   * - tt
     - 10
     - 1
     - 1.024
     - 0.957
     - 0.243
     - 0.0147
     - 2.11
     - 69.9
   * - tt
     - 10
     - 2
     - 0.621
     - 0.927
     - 0.235
     - 0.0176
     - 2.14
     - 67.0
   * - tt
     - 12
     - 2
     - 0.786
     - 0.924
     - 0.235
     - 0.0170
     - 2.12
     - 67.4
   * - tt
     - 14
     - 2
     - 0.939
     - 0.915
     - 0.232
     - 0.0150
     - 2.05
     - 68.8
   * - tt
     - 14
     - 3
     - 0.528
     - 0.895
     - 0.227
     - 0.0144
     - 2.00
     - 68.9
   * - tt
     - 16
     - 2
     - 1.090
     - 0.905
     - 0.284
     - 0.0175
     - 2.48
     - 70.2
   * - tt
     - 16
     - 3
     - 0.659
     - 0.887
     - 0.278
     - 0.0226
     - 2.57
     - 66.9
   * - ss_hot
     - 8
     - 1
     - 0.996
     - 0.957
     - 0.253
     - 0.0169
     - 2.24
     - 68.9
   * - ss_hot
     - 8
     - 2
     - 0.603
     - 0.872
     - 0.230
     - 0.0196
     - 2.16
     - 64.9
   * - ss_hot
     - 10
     - 2
     - 0.802
     - 0.891
     - 0.235
     - 0.0140
     - 2.04
     - 69.9
   * - ss_hot
     - 12
     - 2
     - 0.982
     - 0.902
     - 0.238
     - 0.0121
     - 2.01
     - 71.7
   * - ss_hot
     - 12
     - 3
     - 0.573
     - 0.824
     - 0.218
     - 0.0137
     - 1.91
     - 68.7
   * - ss_hot
     - 14
     - 2
     - 1.162
     - 0.897
     - 0.237
     - 0.0100
     - 1.93
     - 73.5
   * - ss_hot
     - 14
     - 3
     - 0.716
     - 0.826
     - 0.218
     - 0.0137
     - 1.91
     - 68.8
   * - ss_hot
     - 16
     - 3
     - 0.848
     - 0.823
     - 0.273
     - 0.0165
     - 2.38
     - 70.3
   * - ff_cold
     - 8
     - 0
     - 0.683
     - 0.912
     - 0.226
     - 0.0286
     - 2.36
     - 58.2
   * - ff_cold
     - 10
     - 0
     - 0.886
     - 0.937
     - 0.232
     - 0.0200
     - 2.18
     - 64.8
   * - ff_cold
     - 10
     - 1
     - 0.701
     - 0.975
     - 0.241
     - 0.0230
     - 2.32
     - 63.7
   * - ff_cold
     - 12
     - 0
     - 1.086
     - 0.938
     - 0.232
     - 0.0172
     - 2.10
     - 67.0
   * - ff_cold
     - 12
     - 1
     - 0.870
     - 0.961
     - 0.238
     - 0.0208
     - 2.24
     - 64.8
   * - ff_cold
     - 14
     - 1
     - 1.030
     - 0.925
     - 0.229
     - 0.0177
     - 2.10
     - 66.3
   * - ff_cold
     - 14
     - 2
     - 0.627
     - 0.929
     - 0.230
     - 0.0214
     - 2.21
     - 63.6
   * - ff_cold
     - 16
     - 1
     - 1.188
     - 0.973
     - 0.302
     - 0.0219
     - 2.73
     - 68.6
   * - ff_cold
     - 16
     - 2
     - 0.750
     - 0.927
     - 0.287
     - 0.0286
     - 2.78
     - 64.4

Figures at each ratio
---------------------

At every ratio the bench also prints the figures of the band that the band
search keeps (zdomain.searched_band, as for jitter_ps): nN_chosen_band,
nN_vctrl_v, nN_bandwidth_mhz, nN_phase_margin_deg and nN_relock_us, and the
logic runs its relock case at each ratio. The noise estimate runs at
N = 16 alone, because the jitter row judges 600 MHz. It prints
n16_jitter_ps with its parts n16_jitter_SOURCE_ps (the source groups of the
Phase noise and jitter document, in lower case with underscores), and the
run folder keeps the closed-loop spectra by source in phase_noise.json.
``make noise-ratios CORNER=X`` runs the bench at corner X and then
``python -m benches.model_bench --other-ratios RUN`` on its run folder,
which gives the same figures at N = 8, 10, 12 and 14 from the same
parameter set and corner files (Phase noise and jitter, Other ratios). The
figures that rows read are jitter_ps (n16_jitter_ps) and relock_us (the
worst nN_relock_us).

Until the noise estimate moved out of CI at every ratio but 16, the bench
printed nN_jitter_ps at all five, and the table below is from that time.
The table gives ``signoff sim signoff/pll.toml model --corner
tt,ss_hot,ff_cold`` at commit 0978696 on the extracted pll_oscillator and
the schematic of every other cell, with the register defaults of that
commit (alpha 4/16 and icode 2 at N = 10 and 14). Every figure that the
bench printed before matched the clean-clone CI run at f38d467 exactly.
The defaults at N = 10 and 14 then moved to 5/16, and later every ratio
moved to the present pairs (Register defaults), so no row below is at the
present defaults. The datasheet gives the figures of the sign-off run at
a59a31b, with the pairs of that commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - N
     - Band
     - vctrl (V)
     - Bandwidth (MHz)
     - Phase margin (deg)
     - Jitter (ps)
     - Cold lock (us)
     - Relock (us)
   * - tt
     - 8
     - 1
     - 0.884
     - 2.28
     - 64.7
     - 7.56
     - 13.01
     - 0.053
   * - tt
     - 10
     - 2
     - 0.712
     - 2.13
     - 67.0
     - 8.75
     - 13.01
     - 0.053
   * - tt
     - 12
     - 2
     - 0.887
     - 2.20
     - 64.4
     - 8.01
     - 13.01
     - 0.053
   * - tt
     - 14
     - 2
     - 1.056
     - 1.98
     - 69.9
     - 7.82
     - 13.23
     - 0.053
   * - tt
     - 16
     - 3
     - 0.784
     - 2.53
     - 67.6
     - 7.61
     - 13.01
     - 0.053
   * - ss_hot
     - 8
     - 1
     - 1.081
     - 2.15
     - 69.7
     - 11.18
     - 13.15
     - 0.080
   * - ss_hot
     - 10
     - 2
     - 0.885
     - 1.96
     - 70.5
     - 13.73
     - 13.01
     - 0.080
   * - ss_hot
     - 12
     - 2
     - 1.088
     - 2.00
     - 69.4
     - 11.99
     - 13.15
     - 0.080
   * - ss_hot
     - 14
     - 3
     - 0.821
     - 1.83
     - 69.4
     - 15.26
     - 13.01
     - 0.080
   * - ss_hot
     - 16
     - 3
     - 0.971
     - 2.24
     - 71.3
     - 11.88
     - 13.01
     - 0.080
   * - ff_cold
     - 8
     - 0
     - 0.763
     - 2.43
     - 59.3
     - 6.27
     - 13.01
     - 0.053
   * - ff_cold
     - 10
     - 1
     - 0.792
     - 2.26
     - 64.3
     - 6.29
     - 13.01
     - 0.053
   * - ff_cold
     - 12
     - 1
     - 0.971
     - 2.33
     - 61.6
     - 5.72
     - 13.01
     - 0.053
   * - ff_cold
     - 14
     - 2
     - 0.736
     - 2.22
     - 63.6
     - 6.57
     - 13.01
     - 0.053
   * - ff_cold
     - 16
     - 2
     - 0.865
     - 2.70
     - 65.1
     - 5.46
     - 13.01
     - 0.053

With those earlier pairs the jitter estimate at N = 14 at ss_hot (15.26 ps)
was above the 15 ps that the specification gives at 600 MHz. The row judges
N = 16 alone, so no row failed on it. The largest part there is the load
gate (11.98 ps), as at 600 MHz. The wider pair at N = 14 (alpha 5/16 and
icode 3) brought it to 13.27 ps in the sign-off run at a59a31b.

The noise estimate at five ratios raised cpu_noise_s to 448, 449 and
446 s at tt, ss_hot and ff_cold (83, 91 and 71 s at N = 16 alone in the CI
run at f38d467), and cpu_model_s to 1555, 1509 and 1635 s (1342, 1294 and
1425 s). The three corners side by side took 20 minutes of wall time.

Corners fs_cold and sf_hot
--------------------------

``signoff sim signoff/pll.toml model --corner fs_cold`` and ``--corner
sf_hot`` were run once each at ab9fc65, with the window and presets read
from the tuning deck's bias, the noise estimate at the register default
alpha and the measured overlap, and the pulse ratio still at mid window,
on the earlier ladder and with the register defaults of that commit.

sf_hot met every row:

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_hot
     - Specification
   * - preset taps (V)
     - 0.525, 0.892, 1.259
     -
   * - bandwidth_min_mhz
     - 2.41 (N = 12, band 0)
     - at least 1
   * - bandwidth_max_mhz
     - 2.91 (N = 14, band 2)
     - at most 3 (2.8 as the design target)
   * - phase_margin_min_deg
     - 55.9 (N = 8, band 0)
     - at least 55
   * - jitter_ps
     - 7.57 (band 2, vctrl 0.733 V, overlap 170 ps)
     - at most 15
   * - lock_us
     - 13.01
     - at most 40
   * - relock_us
     - 0.080
     - at most 1 (0.5 as a stretch)

Two figures lie near their limits at sf_hot. The phase margin at N = 8 in
band 0 is 0.9 degrees above 55, and the bandwidth at N = 14 in band 2 is
above the 2.8 MHz design target (alpha Kinc/Kavg = 0.286), 0.09 MHz under
the row. Band 3 there ranges in Kinc/Kavg from 0.733 to 0.861, under the
0.85 that the architecture allows at its bottom, but it serves no ratio at
sf_hot.

fs_cold measured no row. Its standby exit deck found no control voltage
for 600 MHz and the bench stopped in characterisation (Band 3 short of
600 MHz at fs_cold between the measured taps). With the tuning, pump and
detector decks of that run, the sampled loop alone (outside the bench, no
jitter and no logic) gave a bandwidth of 1.83 to 2.35 MHz and a phase
margin of 68.9 degrees or more at N = 8 to 14, and no band serving
N = 16: band 3 ends at 574.0 MHz at the high tap (1.140 V).

The ladder was then re-proportioned and the oscillator's reference made to
follow the pair's threshold (Architecture document, Frequency plan). Bench
model at 49af5cb ran at all five corners. fs_cold met every row there, and
sf_hot missed bandwidth_high and phase_margin with the defaults of that
commit, which led to the present defaults (Register defaults outside the
rows at sf_hot).

Supply ripple
-------------

The model bench measures the supply transfer H at the N = 16 lock point
under a 20 mV peak-to-peak sine on vdd, one transient of the blocks from
bias to prescaler a ripple frequency (model/ripple.py). From 1 MHz up the
clk_out edges t_n are fitted with t0 + n T + q n^2 and a sine and cosine
at the ripple frequency, at 83 steps a cycle; 50 steps a cycle moved the
fitted gain by up to 14 % at 10 MHz, and 80 or more agreed within 0.5 %
(hand runs of the tt lock point at 3e6b3c5 with the corner files of the
clean-clone CI run at 4c3f492).
At 0.1 and 0.3 MHz a run of one ripple period would take three to ten
microseconds at that step, so the oscillator is taken as following its
rail and input current without lag,

.. math::

   H = K_v H_{rail} + K_i H_{iin}

where the rail and input current ripple come from a band 0 run at the
lock point's vctrl with a 100 ps step (the oscillator draws nine times its
input current in every band), Ki is the tuning table's slope and Kv comes
from two short runs with the rail on a source 20 mV apart. Both waves are
fitted on their running integral, which averages out the oscillator's own
swing; fitted as sampled, the swing aliased into the tone and moved the
gain by up to 28 % between runs 12 ns apart in length. At 1 MHz at tt the
two ways gave 95 and 91 MHz/V (hand runs at 01539cc), and the quasi-static
gain at 3 MHz read 22 % under the fitted edges' at 5 MHz at ss_hot, more
than the fitted gain rises from 5 to 10 MHz there (11 %), and 20 % under
at sf_hot (make corner-cases at 72fb25f), so CI fits edges from 1 MHz up.
The disturbance Re(H A exp(j w t)) then
enters the per-cycle loop between reference edges:

.. math::

   x(t) = x_k - g e_k - u_{k+1} \frac{t - t_k}{T_{ref}}
          - \frac{1}{f_0} \int_{t_k}^{t} \Delta f \, dt,
   \qquad u_{k+1} = u_k + a e_k

and the periodic jitter is the peak-to-peak of x over two ripple periods
once the loop has settled. Only the magnitude of H matters for one tone.
The bench prints the gain, the open-loop and the closed-loop jitter at each
frequency, ripple_jitter_ps at the worst, and ripple_worst_mhz. The CI run
covers 1 to 50 MHz, all by fitted edges; make ripple-low adds 0.1 and
0.3 MHz and make ripple-ratios the lock points of N = 8 to 14.

Planted fault
-------------

tests/faults/tracking_mirror_half.patch draws the transconductor's
tracking mirror at half its ratio (itrack = iosc/16), so the proportional
pump delivers half its current. Its entry in signoff/pll.toml names row
pulse_ratio_low of the proportional pump deck, whose pulse ratio the model
takes. On a patched copy at c824d84 that deck read ratio_to_alpha_min 0.496
at tt and 0.515 at ss_hot against at least 0.64 (Block bench records, Pulse
ratio rows). Through the model the halved pulse current lowers the
crossover, but the integral gain is unchanged, so the zero moves up to the
crossover and the closed loop peaks. In the runs below the bandwidth
stayed above 1 MHz at every corner, while the phase margin fell under
55 degrees (Halved tracking mirror keeps the bandwidth above 1 MHz). The
same patched copy at c824d84 gave a least phase margin of 40.82 degrees in
bench model at tt.

The table gives bench model on the patched tree at each corner
(``signoff sim signoff/pll.toml model --corner CORNER``, without the noise
estimate and the logic). These runs were made on the earlier
characterisation with the interim pump decks, and with the earlier defaults
(alpha 5/16 at N = 16 and 4/16 elsewhere, icode 2 at N = 8, 12, 14 and 16
and icode 1 at N = 10).
They were not repeated with the present decks and defaults.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ratio_alpha1 (0.252 without the fault on those decks)
     - 0.125
     - 0.126
     - 0.126
   * - bandwidth_min_mhz
     - 1.24
     - 1.18
     - 1.37
   * - bandwidth_max_mhz
     - 1.59
     - 1.39
     - 1.76
   * - phase_margin_min_deg
     - 45.4
     - 45.3
     - 41.1

With alpha code 1 and icode 3 at every ratio, the same patched parameter
sets gave a least phase margin of 39.0, 40.1 and 36.2 degrees.

CPU time
--------

The bench runs at five corners in CI, so its CPU counts five times in the
sign-off, and the tuning curve deck runs in the loop and ratio benches as
well. Every figure below was measured with other simulations sharing the
machine (load average 7 to 10 on 8 cores), which raises the CPU time of a
run by up to about 1.8 times against an idle machine (the tuning curve deck
at tt took 235 s in the runs of Figures at the corners and 426 s here).

Tuning curve deck
~~~~~~~~~~~~~~~~~

Each point of every band is its own transient from the operating point.
The deck used to stop at 125, 110, 90 and 75 ns in bands 0 to 3 and count
every whole period after 30 ns. It now counts four periods after 12 ns and
stops 1.25 periods after the fourth at the period of the point below, with
the time steps unchanged (30, 25, 18 and 13 ps). The steps stay because the
frequency moves with the step: at the top of band 3 at tt it read
850.2 MHz at 13 ps, 853.3 MHz at 24 ps and 866.5 MHz at 47 ps. Counted from
12 ns, a period still holds the slow drift of the bank arm nodes, which
moves the frequency by about 0.1 % over the first 50 ns.

Both versions were run by ngspice on the corner header and netlist that
signoff wrote for bench tuning_curve, two at a time, with the new deck's
points set to the old 0.5 to 1.2 V so that the figures pair up. The model
figures come from the sampled loop with the register defaults, on the
corner's set (tt) or the ss_hot set (fs_cold) with its tuning tables
replaced by each run's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fs_cold
   * - CPU, deck before (s)
     - 426
     - 405
   * - CPU, deck now (s)
     - 143
     - 168
   * - frequency, largest difference over 32 points
     - 0.135 % (band 3)
     - 0.122 % (band 3)
   * - iin, largest difference
     - 0.016 %
     - 0.021 %
   * - bandwidth, largest difference over ratios and bands
     - 0.67 %
     - 0.69 %
   * - phase margin, largest difference
     - 0.13 deg
     - 0.29 deg
   * - Kinc/Kavg at the operating points, largest difference
     - 0.006
     - 0.002

The deck is held to these tolerances: frequency within 0.15 % and iin
within 0.03 % of the longer count, and through the model the bandwidth
within 1 % and the phase margin within 0.3 degrees. Inside the model bench
the deck took 146 s at tt, 153 s at ss_hot and 118 s at sf_hot.

Whole bench
~~~~~~~~~~~

CPU seconds of each part of ``signoff sim signoff/pll.toml model --corner
X`` at ab9fc65, whose other block decks are those of main at 3a68599, and
the wall time of each run, made with no other run of this bench beside it.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_hot
     - sf_hot
   * - tuning_curve
     - 146
     - 153
     - 118
   * - proportional_pump
     - 165
     - 154
     - 157
   * - integral_pump
     - 49
     - 49
     - 45
   * - detector
     - 23
     - 24
     - 23
   * - standby_exit
     - 299
     - 283
     - 318
   * - noise estimate at N = 16
     - 60
     - 60
     - 58
   * - logic in Icarus and the Python model
     - 14
     - 14
     - 13
   * - whole bench (cpu_model_s)
     - 756
     - 736
     - 731
   * - wall time (s)
     - 425
     - 408
     - 436

The noise estimate at five ratios had taken 446 to 449 s a corner, and the
whole bench 1509 to 1635 s. The decks run two at a time, longest first, and
the logic runs in Icarus beside the noise decks, so no more than two
processes run at once and the bench needs no more than two cores. Its
``minutes`` in signoff/pll.toml is 20, over twice the longest wall time
here. In those runs the standby exit and proportional pump decks took
60 % of the bench. Both decks were shortened after ab9fc65 (Block bench
records, Proportional pump and Standby exit), and this document gives no
timing of the whole bench with the shortened decks.
