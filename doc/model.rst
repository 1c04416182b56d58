Loop model
==========

The loop model describes the PLL once per reference cycle. Its parameters
are measured at each corner by block decks on the schematic, run through the
corner's header and netlist. From them the model gives the closed-loop
bandwidth and phase margin at every ratio and band that serves it, the
phase noise and jitter at 600 MHz, and, through the logic in Icarus, the cold
lock and the relock. Bench model of signoff/pll.toml
(``.venv/bin/python -m benches.model_bench``) does all of this at one corner,
characterising afresh on every run.

Loop equations
--------------

The phase error of reference cycle k is e(k) = t_fb(k) - t_ref(k) in
seconds, positive when fb is late. The model uses the per-cycle equations

.. code-block:: text

   vctrl(k+1) = vctrl(k) + Ii e(k) / Ci
   t_fb(k+1)  = t_fb(k) + (N - Kinc Ip e(k)) / f(iin(vctrl(k+1)))

with Ip = rho(alpha) iin the proportional pulse current, rho the measured
pulse current over iosc, Ii the mean of the integral source and sink, and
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

Each band's tuning table holds the oscillator input current and frequency
at eight control voltages, denser at both ends of the window, where the
oscillator bends most. The model fits cubic splines of f against iin and of
iin against vctrl, solves for the current and voltage at N fref, and takes
Kinc and Gm as the splines' slopes there. Kavg is f0/iin.

Over each band's whole window Kinc/Kavg ranges as below (from the
parameter sets of the corner runs in Figures at the corners, through
zdomain.linearity_range, which the bench prints as
band{b}_kinc_over_kavg_min and _max). Band 3 at ss_hot falls to 0.836 at
the bottom of its window, under the 0.85 that the architecture allows.
Every operating point that serves a ratio there still lies above 0.84, and
the bandwidth rows hold with it.

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - 0.942 to 0.980
     - 0.876 to 1.001
     - 0.907 to 1.019
   * - 1
     - 0.939 to 0.969
     - 0.879 to 0.991
     - 0.920 to 0.975
   * - 2
     - 0.933 to 0.941
     - 0.864 to 0.942
     - 0.925 to 0.940
   * - 3
     - 0.865 to 0.905
     - 0.836 to 0.863
     - 0.859 to 0.911

A band serves a ratio at a corner when its measured range, from vctrl 0.5
to 1.2 V, contains N fref. The bandwidth and phase margin rows are judged
over every ratio and every band that serves it. The phase noise is taken in
the band that the band search keeps at N = 16, the one whose frequency at
the mid preset lies nearest 600 MHz.

Characterisation
----------------

model/characterise.py replaces the ``.include ../spice/...`` lines of each
deck with the corner's header and netlist, runs it with one ngspice thread,
and reads its ``name = number`` lines strictly. A missing, doubled or
unparsed figure fails the bench. The loop bench can ask for the parts that
the loop needs alone (tuning, pumps, Ci and the overlap).

.. list-table::
   :header-rows: 1

   * - Part
     - Deck
     - Figures read
     - Parameters
   * - tuning
     - benches/tuning_curve.sp: bias, transconductor, oscillator, buffer
       and prescaler, every band at eight points of vctrl
     - vctrl_p{k}_v, f_band{b}_p{k}_mhz, iin_band{b}_p{k}_ma
     - bands (vctrl_v, iin_a, f_hz)
   * - proportional
     - interim deck in the run folder: bias, transconductor with its real
       itrack, oscillator input, pump held up and down at vctrl 0.85 V
     - ratio_alpha{a}, mismatch_alpha{a}_pct
     - proportional_ratio, proportional_mismatch
   * - integral
     - interim deck in the run folder: bias, transconductor and integral
       pump, equal 180 ps pulses from detector output stages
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

The interim pump decks are written by model/interim_decks.py and serve
until benches/proportional_pump.sp and benches/integral_pump.sp print the
same figures. Both take itrack and vctrl from the real transconductor, so
the tracking mirror's ratio shows in ratio_alpha. The standby part runs
only once benches/standby_exit.sp prints the restart curve and the first
comparison, and relock_us stays unmeasured until then. The bench also
leaves jitter_ps unmeasured where model/noise.py is missing, and lock_us and
relock_us where model/rtl_loop.py is, and says so on its error output.
lock_us and relock_us come from model/rtl_loop.py, which runs the logic in
Icarus under cocotb around the per-cycle loop with the corner's parameter
set, so the logic's own sequence sets both.

The bench writes the parameter set to parameters.json in its run folder.
``make corner-cases`` runs the bench at tt, ss_hot and ff_cold and copies
each set to tests/cases/corner_CORNER.json with generated_by set to
"make corner-cases".

Register defaults
-----------------

The register block holds an alpha code and an icode for each ratio, and
model/registers.py reads their defaults from rtl/pll_pkg.sv (ALPHA_DEFAULT
and ICODE_DEFAULT, indexed by ratio code). The defaults were chosen by
registers.choose over the parameter sets that the corner runs in Figures at
the corners wrote at tt, ss_hot and ff_cold, and the table gives its
figures. Every pair considered keeps the bandwidth within 1 to 2.8 MHz and
the phase margin at 55 degrees or more at every corner and serving band,
and uses an alpha above 4/16 only where alpha Kinc/Kavg stays at most 0.30
there. At N = 16,
where the jitter is specified, alpha is the largest that leaves such a pair,
because a wider loop suppresses more of the oscillator's noise. At the other
ratios alpha stays at 4/16, because the reference spur grows with alpha.
icode then places the integral zero nearest a quarter of the crossover.

.. list-table::
   :header-rows: 1

   * - N
     - alpha code (alpha)
     - icode (Ii)
     - Bandwidth over corners and bands (MHz)
     - Least phase margin (deg)
     - a/g^2, geometric mean
   * - 8
     - 1 (4/16)
     - 2 (6 uA)
     - 1.98 to 2.31
     - 64.0
     - 0.28
   * - 10
     - 1 (4/16)
     - 1 (4 uA)
     - 1.86 to 2.13
     - 69.5
     - 0.21
   * - 12
     - 1 (4/16)
     - 2 (6 uA)
     - 1.89 to 2.23
     - 65.2
     - 0.29
   * - 14
     - 1 (4/16)
     - 2 (6 uA)
     - 1.88 to 2.25
     - 63.9
     - 0.29
   * - 16
     - 2 (5/16)
     - 2 (6 uA)
     - 2.24 to 2.67
     - 68.4
     - 0.19

At N = 16, 5/16 is allowed because alpha Kinc/Kavg is at most 0.294 there
(ff_cold, band 2). A run of the same bench at tt with alpha code 1 and
icode 2 at N = 16 gave 14.5 ps of jitter, and the default gives 12.8 ps
(table below).

Figures at the corners
----------------------

The figures below come from bench model, run as
``signoff sim signoff/pll.toml model --corner CORNER`` at each corner, and are
from the model with parameters measured on the schematic. These runs were
made on a copy of the tree that also held the logic's package with the
defaults above, model/rtl_loop.py and model/noise.py as they stood before
being merged with the model. The parameter sets from the same command on
the model alone were identical.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Specification
   * - bandwidth_min_mhz
     - 1.97
     - 1.86
     - 2.01
     - at least 1
   * - bandwidth_max_mhz
     - 2.47
     - 2.24
     - 2.67
     - at most 3 (2.8 as the design target)
   * - phase_margin_min_deg
     - 67.5
     - 67.6
     - 63.9
     - at least 55
   * - jitter_ps, 10 kHz to 15 MHz at 600 MHz
     - 12.8
     - 19.7 (missed)
     - 9.5
     - at most 15
   * - lock_us, worst over the five ratios
     - 13.0
     - 13.2
     - 13.0
     - at most 40
   * - relock_us
     - not measured
     - not measured
     - not measured
     - at most 1
   * - proportional_ratio at alpha codes 0 to 3
     - 0.189, 0.252, 0.314, 0.376
     - 0.190, 0.252, 0.314, 0.376
     - 0.189, 0.252, 0.314, 0.376
     -
   * - Ci (pF), overlap (ps), hold leakage (nA)
     - 10.51, 183, 0.0001
     - 11.76, 233, -0.19
     - 9.32, 147, 0.0004
     -

The bench reads whatever the package holds. With alpha code 1 and icode 3
at every ratio, the logic's starting values, the same command on the model
alone gave a bandwidth of 2.14 to 2.34, 1.98 to 2.19 and 2.20 to 2.51 MHz
and a least phase margin of 62.2, 63.4 and 59.3 degrees at tt, ss_hot and
ff_cold, with lock_us of 13.0, 13.2 and 13.0.

jitter_ps is an estimate from simulated sensitivities and device noise
(.noise at the oscillator's bias points and its impulse sensitivity), not
from a noisy run. It is taken in band 3 at tt and ss_hot and in band 2 at
ff_cold. Its sources are given by the noise estimate's own document, and
the plot of the tt run is doc/phase_noise.png once ``make noise-plot`` has
been run on the merged tree. At ss_hot the load-gate noise of the
oscillator dominates and the estimate misses the specification's 15 ps.
relock_us needs the restart curve and the first comparison of the standby
exit deck and stays unmeasured until that deck prints them.

Every ratio and serving band at the register defaults:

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
     - 1.010
     - 0.969
     - 0.244
     - 0.0150
     - 2.12
     - 69.7
   * - tt
     - 8
     - 1
     - 0.813
     - 0.968
     - 0.244
     - 0.0174
     - 2.19
     - 67.8
   * - tt
     - 10
     - 1
     - 1.033
     - 0.964
     - 0.242
     - 0.0098
     - 1.97
     - 73.9
   * - tt
     - 10
     - 2
     - 0.642
     - 0.937
     - 0.236
     - 0.0120
     - 1.98
     - 71.7
   * - tt
     - 12
     - 2
     - 0.806
     - 0.940
     - 0.237
     - 0.0170
     - 2.13
     - 67.5
   * - tt
     - 14
     - 2
     - 0.958
     - 0.936
     - 0.236
     - 0.0151
     - 2.07
     - 69.0
   * - tt
     - 14
     - 3
     - 0.569
     - 0.904
     - 0.228
     - 0.0161
     - 2.05
     - 67.5
   * - tt
     - 16
     - 2
     - 1.107
     - 0.934
     - 0.293
     - 0.0133
     - 2.45
     - 73.0
   * - tt
     - 16
     - 3
     - 0.694
     - 0.900
     - 0.283
     - 0.0172
     - 2.47
     - 70.3
   * - ss_hot
     - 8
     - 1
     - 1.019
     - 0.979
     - 0.247
     - 0.0127
     - 2.08
     - 71.7
   * - ss_hot
     - 8
     - 2
     - 0.639
     - 0.883
     - 0.223
     - 0.0149
     - 1.98
     - 68.0
   * - ss_hot
     - 10
     - 2
     - 0.837
     - 0.912
     - 0.230
     - 0.0092
     - 1.86
     - 73.8
   * - ss_hot
     - 12
     - 2
     - 1.018
     - 0.935
     - 0.236
     - 0.0121
     - 1.99
     - 71.5
   * - ss_hot
     - 12
     - 3
     - 0.629
     - 0.842
     - 0.212
     - 0.0143
     - 1.89
     - 67.6
   * - ss_hot
     - 14
     - 2
     - 1.198
     - 0.942
     - 0.237
     - 0.0100
     - 1.94
     - 73.5
   * - ss_hot
     - 14
     - 3
     - 0.771
     - 0.849
     - 0.214
     - 0.0135
     - 1.88
     - 68.5
   * - ss_hot
     - 16
     - 3
     - 0.904
     - 0.857
     - 0.269
     - 0.0123
     - 2.24
     - 73.0
   * - ff_cold
     - 8
     - 0
     - 0.690
     - 0.960
     - 0.242
     - 0.0226
     - 2.31
     - 64.0
   * - ff_cold
     - 10
     - 0
     - 0.894
     - 0.930
     - 0.234
     - 0.0132
     - 2.01
     - 70.5
   * - ff_cold
     - 10
     - 1
     - 0.711
     - 0.964
     - 0.243
     - 0.0152
     - 2.13
     - 69.5
   * - ff_cold
     - 12
     - 0
     - 1.091
     - 0.972
     - 0.245
     - 0.0177
     - 2.21
     - 67.7
   * - ff_cold
     - 12
     - 1
     - 0.878
     - 0.947
     - 0.239
     - 0.0203
     - 2.23
     - 65.2
   * - ff_cold
     - 14
     - 1
     - 1.038
     - 0.957
     - 0.241
     - 0.0182
     - 2.19
     - 67.0
   * - ff_cold
     - 14
     - 2
     - 0.645
     - 0.933
     - 0.235
     - 0.0217
     - 2.25
     - 63.9
   * - ff_cold
     - 16
     - 1
     - 1.197
     - 0.921
     - 0.289
     - 0.0154
     - 2.48
     - 71.7
   * - ff_cold
     - 16
     - 2
     - 0.767
     - 0.940
     - 0.295
     - 0.0216
     - 2.67
     - 68.4

Planted fault
-------------

tests/faults/tracking_mirror_half.patch draws the transconductor's
tracking mirror at half its ratio (itrack = iosc/16). The table gives bench
model on the patched tree at each corner
(``signoff sim signoff/pll.toml model --corner CORNER``, with the defaults
above, without the noise estimate and the logic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ratio_alpha1 (0.252 without the fault)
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
sets give a least phase margin of 39.0, 40.1 and 36.2 degrees.

The halved pulse current lowers the crossover, but the integral gain is
unchanged, so the zero moves up to the crossover and the closed loop peaks.
The bandwidth stays above 1 MHz at every corner and the phase margin row
is the one that fails, so the fault entry in signoff/pll.toml names
phase_margin.

CPU time
--------

CPU seconds of each part of bench model with the stock ngspice, from the
runs above. The noise estimate and the logic belong to their own modules and
are listed for the budget.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_hot
     - ff_cold
   * - tuning_curve
     - 230
     - 249
     - 265
   * - proportional and integral pumps (interim decks)
     - 11
     - 17
     - 17
   * - detector
     - 46
     - 41
     - 52
   * - noise estimate
     - 189
     - 167
     - 762
   * - logic in Icarus (cold lock)
     - 15
     - 15
     - 13
   * - whole bench
     - 493
     - 492
     - 1113

The characterisation alone takes about 5 minutes a corner. The noise
estimate at ff_cold takes the whole bench over the 12 minutes that the
planted fault's three corners allow. The standby exit deck with the restart
curve and the pulsed pump decks, tried at tt on copies of the tree before
they were merged, took about 280 s and 190 s (the pump decks run alone
through the characterisation's parts), so with every deck in place the
bench needs about 16 minutes at tt.
