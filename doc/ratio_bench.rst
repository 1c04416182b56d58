Ratio bench
===========

The ratio bench (benches/ratio_bench.py, bench ratios) runs every ratio,
N = 8 to 16, on transistors at one corner. It takes the register defaults
of each ratio from the logic's package and the band that the band search
keeps, and it uses nominal devices only, with no mismatch samples. The
extracted oscillator comes in through the netlist that signoff gives.

Sequence
--------

1. The tuning_curve deck of the model's characterisation runs once. It
   gives the bands and the preset taps that it reads from its own
   pll_bias (vpreset_low_v, vpreset_mid_v and vpreset_high_v), which the
   bench prints. The band of each ratio is the one whose tuning at the
   measured mid preset lies nearest N fref and whose range reaches it,
   read by the model's own band choice (zdomain.searched_band). The window
   is vpreset_low to vpreset_high at the corner.
2. For each ratio the loop deck of the closed-loop bench runs with its
   pumps off at the vctrl where the table gives N fref. Where clk_out
   misses N fref by more than 2e-4, a second run follows along the
   table's slope, then secant steps inside the window, until clk_out lies
   within 2e-4 of N fref. The tuning runs are those of the closed-loop
   bench (55 ns, clk_out read from 15 to 55 ns).
3. The loop then runs 9 reference cycles from that vctrl. The reference is
   aligned with the first divided edge and the pumps are released a quarter
   period before it. Power, duty cycle, frequency and vctrl are read over
   the last six whole reference cycles.
4. The detector and pump bench runs at the same ratio, band, alpha code and
   icode, which gives the reference spur and the static phase error by its
   own method.
5. The loop is put in standby at N = 16 as the logic leaves it: oscillator,
   transconductor and pumps off, band code held, Ci isolated (hold_n low),
   divider in reset and bias on, with the reference running. Standby power
   is the mean over four whole reference cycles.

The ratios run one after another. The oscillator is enabled from the
operating point with its outputs pulled apart there, because started at
2 ns it drifts by about 1 % over the next 200 ns (Ratio bench start
drifting out of lock). Enabling the pumps still moves the loop by 0.4 to
1.3 % from its tuning run, so the short run does not settle it fully. The
run is refused when clk_out lies more than 0.5 % from N fref or a
reference edge has no divided edge within half a period. Power and duty
cycle hardly move with so small an offset.

The pump deck holds each vctrl step for 18 ns times (16/N) squared, so that
five periods at the bottom of the band fit at N = 8. At N = 16 the deck and
its figures are those of the pump bench.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - nN_power_mw
     - mean supply power over the last six reference cycles in lock
   * - nN_duty_pct
     - clk_out high time over whole periods in the same window, at vdd/2
   * - nN_frequency_mhz, nN_vctrl_v
     - clk_out frequency and mean vctrl at the reference edges in that window
   * - nN_phase_error_ps
     - mean of fb less ref in that window, which shows the pull-in left
   * - nN_band, nN_alpha_code, nN_icode
     - the band kept by the band search and the register defaults
   * - nN_spur_dbc, nN_static_phase_error_ps
     - from the detector and pump bench at that ratio
   * - standby_power_mw
     - supply power in standby
   * - vpreset_low_v, vpreset_mid_v, vpreset_high_v
     - the preset taps of the tuning_curve deck at the corner
   * - cpu_tuning_s, cpu_nN_s, cpu_standby_s, cpu_tuning_runs_all_s,
       cpu_lock_all_s, cpu_pump_all_s, cpu_ratios_s
     - CPU seconds of the tuning deck, of each ratio, of the standby run,
       of every ratio's tuning runs, lock runs and pump decks, and of the
       whole bench with its children
   * - power_max_mw, spur_max_dbc, static_phase_error_max_ps,
       duty_min_pct, duty_max_pct
     - worst over the five ratios, read by the rows ratio_power,
       ratio_spur, ratio_static_phase_error, ratio_duty_cycle and
       ratio_duty_cycle_high

Results
-------

The clean-clone CI run at 4c3f492 ran the bench at its three corners on the
present design (re-proportioned ladder, register defaults of icode 1 at
every ratio, the integral pump's parked output node). Each cell gives the
band, power (mW), duty (%), frequency over the last six cycles (MHz), spur
(dBc) and static phase error (ps).

.. list-table::
   :header-rows: 1

   * - N
     - tt
     - ss_hot
     - ff_cold
   * - 8
     - 1, 15.11, 50.51, 300.11, -61.5, 12.3
     - 1, 13.82, 50.31, 300.44, -53.0, 0.7
     - 0, 17.21, 50.66, 300.03, -81.8, 11.2
   * - 10
     - 1, 18.83, 50.53, 374.93, -50.4, 9.4
     - 2, 11.54, 50.27, 376.09, -54.4, 8.7
     - 0, 21.48, 50.73, 375.00, -55.5, 4.7
   * - 12
     - 2, 15.33, 50.57, 450.16, -57.2, 12.3
     - 2, 14.05, 50.19, 450.61, -48.7, 0.7
     - 1, 21.44, 50.81, 450.00, -52.1, 3.8
   * - 14
     - 2, 17.96, 50.55, 525.04, -46.8, 7.8
     - 3, 10.93, 50.14, 526.82, -60.6, 22.2
     - 1, 25.05, 50.82, 524.85, -46.8, 13.2
   * - 16
     - 3, 13.87, 50.61, 600.35, -71.1, 24.4
     - 3, 12.73, 50.01, 601.36, -48.8, 0.4
     - 2, 19.38, 50.95, 600.05, -57.6, 4.7

Every ratio row holds. Power at tt is 18.83 mW at worst (N = 10, band 1
near the top of its window). At ff_cold power reaches 25.05 mW at N = 14,
which no row judges. The frequency over the last six of the nine cycles
lies within 0.35 % of N fref at every ratio; the loop is still pulling in
there, because enabling the pumps moves the oscillator from its tuning
run. Standby power was 2.35, 2.27 and 3.33 mW at tt, ss_hot and ff_cold.
Before the integral pump's output node was parked, this bench stopped at
N = 8 at ss_hot with the frequency 0.92 % low (note Integral pump's output
node floating while the gate is open).

The runs below are older than that design.

From ``signoff sim signoff/pll.toml ratios --corner tt`` at fcb70b5 and
``--corner ss_hot`` at 8422a0a, whose ratio bench is the same
(transistors, extracted oscillator, nominal devices). In both runs the
tuning_curve deck carried a local change that prints its preset taps, in
place of the deck's own print, which comes with the model's window. The
taps read 0.500, 0.850 and 1.200 V at tt and 0.475, 0.807 and 1.139 V at
ss_hot, where vdd is 1.71 V. ratio_power holds at tt only, as the
specification states power at the typical corner.

Both runs predate the re-proportioned preset ladder (0.474, 0.869 and
1.264 V at tt and 0.451, 0.825 and 1.200 V at ss_hot in bench bias at
e0177d9), the oscillator's reference from the pair's threshold, the
reworked tuning_curve and pump decks and the present register defaults.
They ran alpha codes 1, 2, 1, 2 and 2 and icodes 3, 2, 3, 3 and 3 at N = 8
to 16, where the package now holds alpha code 1 at N = 8 and 10, alpha code
2 at N = 12 to 16 and icode 1 at every ratio. No run of the bench on the
present design is recorded here.

.. list-table::
   :header-rows: 1

   * - N
     - Corner
     - Band
     - Power (mW)
     - Duty (%)
     - Frequency (MHz)
     - Phase error (ps)
     - Spur (dBc)
     - Static phase error (ps)
   * - 8
     - tt
     - 1
     - 15.17
     - 50.52
     - 299.86
     - 242
     - -56.4
     - 3.1
   * - 10
     - tt
     - 2
     - 12.80
     - 50.58
     - 375.08
     - -5
     - -64.7
     - 17.1
   * - 12
     - tt
     - 2
     - 15.27
     - 50.58
     - 449.81
     - 230
     - -53.6
     - 3.1
   * - 14
     - tt
     - 2
     - 18.00
     - 50.57
     - 524.56
     - 397
     - -49.0
     - 1.9
   * - 16
     - tt
     - 3
     - 13.94
     - 50.61
     - 600.12
     - 44
     - -53.8
     - 9.8
   * - 8
     - ss_hot
     - 2
     - 9.10
     - 50.34
     - 300.28
     - 337
     - -67.4
     - 25.8
   * - 10
     - ss_hot
     - 2
     - 11.54
     - 50.30
     - 373.92
     - 890
     - -52.7
     - 7.3
   * - 12
     - ss_hot
     - 3
     - 9.10
     - 50.22
     - 450.79
     - 181
     - -66.5
     - 26.5
   * - 14
     - ss_hot
     - 3
     - 10.89
     - 50.13
     - 524.75
     - 557
     - -54.4
     - 13.6
   * - 16
     - ss_hot
     - 3
     - 12.66
     - 50.01
     - 598.78
     - 801
     - -50.4
     - 5.5

Standby power was 2.42 mW at tt and 2.26 mW at ss_hot. At ss_hot the mid
preset of 0.807 V moves the band that the search keeps: band 2 at N = 8
and band 3 at N = 12, where the fixed 0.85 V of the earlier bench gave
bands 1 and 2 (figures of 4d5cce3 below). Power at N = 8 and 12 there
falls from 13.8 and 13.9 mW to 9.1 mW, because each target now lies lower
in its band. At ss_hot the loop ends every ratio 0.2 to 0.9 ns late and up
to 2900 ppm from N fref, still pulling in, so the frequency and phase error
there are not settled figures.

The run at 4d5cce3, with 12 lock cycles, the window fixed at 0.5 to 1.2 V
and the mid preset at 0.85 V, gave at ss_hot bands 1, 2, 2, 3 and 3 at
N = 8 to 16, power from 10.77 to 13.89 mW, duty 50.03 to 50.31 % and
spurs of -50.4 to -55.8 dBc, and at ff_cold bands 0, 1, 1, 2 and 2, power
from 16.83 to 21.32 mW and duty 50.67 to 50.96 %. ff_cold was not run on
the bench as it has been since 8422a0a.

CPU time
--------

The bench ran at tt before and after its rework, both times beside other
simulations on the shared 8-core machine. CPU seconds a time point of the same loop deck varied from 5.4 to 8.8 ms
with that load, so the time points are given beside the seconds. The
tuning_curve and pump decks in both runs are those of 3a68599, before their
own rework.

.. list-table::
   :header-rows: 1

   * - Part
     - Before, 3a68599 (s)
     - After, fcb70b5 (s)
     - Time points before
     - Time points after
   * - tuning_curve deck
     - 394
     - 526
     -
     -
   * - tuning runs, all ratios
     - not printed
     - 195
     - 50150 (10 runs of 100 ns)
     - 22130 (8 runs of 55 ns)
   * - lock runs, all ratios
     - not printed
     - 511
     - about 87000 (12 cycles)
     - 66850 (9 cycles)
   * - pump decks, all ratios
     - not printed
     - 599
     -
     -
   * - standby
     - 28
     - 46
     - 7655
     - 7655
   * - whole bench
     - 1632
     - 1888
     -
     -

The time points of the transistor runs fall from about 137000 to 89000.
The tuning_curve and pump decks were reworked after these runs. In their
own records the tuning_curve deck took 143 s at tt (ab9fc65, Loop model
document, CPU time) and the pump deck 40 s at N = 16 at tt (ngspice by
hand on a quiet machine, Block bench records, Pump bench, Run time),
against 526 s for the tuning_curve deck and 599 s for the five pump decks
in the tt run above. The bench has not been timed with the reworked decks.
The tt run took 31.5 minutes of wall time, and the bench has minutes = 75,
more than twice that. This document holds no wall time of the ss_hot
run.
