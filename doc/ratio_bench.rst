Ratio bench
===========

The ratio bench (benches/ratio_bench.py, bench ratios) runs every ratio,
N = 8 to 16, on transistors at one corner. It takes the register defaults
of each ratio from the logic's package and the band that the band search
keeps, and it uses nominal devices only, with no mismatch samples. The
extracted oscillator comes in through the netlist that signoff gives.

Sequence
--------

1. The tuning deck of the model's characterisation runs once. The band of
   each ratio is the one whose tuning at the mid preset lies nearest N fref
   and whose range reaches it, read by the model's own band choice.
2. For each ratio the loop deck of the closed-loop bench runs with its
   pumps off, from the tuning table's predicted vctrl and a second point set
   by the table's slope, then by secant steps, until clk_out lies within
   2e-4 of N fref.
3. The loop then runs 12 reference cycles from that vctrl. The reference is
   aligned with the first divided edge and the pumps are released a quarter
   period before it. Power, duty cycle, frequency and vctrl are read over
   the last eight whole reference cycles.
4. The detector and pump bench runs at the same ratio, band, alpha code and
   icode, which gives the reference spur and the static phase error by its
   own method.
5. The loop is put in standby at N = 16 as the logic leaves it: oscillator,
   transconductor and pumps off, band code held, Ci isolated (hold_n low),
   divider in reset and bias on, with the reference running. Standby power
   is the mean over four whole reference cycles.

The oscillator is enabled from the operating point with its outputs pulled
apart there, because started at 2 ns it drifts by about 1 % over the next
200 ns (Ratio bench start drifting out of lock). Enabling the pumps still
moves the loop by 0.4 to 1.3 % from its tuning run, so 12 cycles do not
settle it fully. The run is refused when clk_out lies more than 0.5 % from
N fref or a reference edge has no divided edge within half a period.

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
     - mean supply power over the last eight reference cycles in lock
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
   * - power_max_mw, spur_max_dbc, static_phase_error_max_ps,
       duty_min_pct, duty_max_pct
     - worst over the five ratios, read by the rows ratio_power,
       ratio_spur, ratio_static_phase_error, ratio_duty_cycle and
       ratio_duty_cycle_high

Results
-------

From ``signoff sim signoff/pll.toml ratios --corner tt,ss_hot,ff_cold``
at commit 4d5cce3 (transistors, extracted oscillator, nominal devices),
with the register defaults of that commit: alpha 4/16 and icode 2 at
N = 10 and 14, which have since moved to 5/16 with icodes 2 and 3 (Loop
model document, Register defaults). The datasheet gives the figures of the
present defaults from the sign-off run. ratio_power holds at tt only, as
the specification states power at the typical corner.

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
     - 299.99
     - 277
     - -56.4
     - 3.1
   * - 10
     - tt
     - 2
     - 12.70
     - 50.59
     - 375.04
     - 52
     - -66.1
     - 17.0
   * - 12
     - tt
     - 2
     - 15.28
     - 50.60
     - 449.98
     - 282
     - -53.6
     - 3.1
   * - 14
     - tt
     - 2
     - 17.85
     - 50.58
     - 524.66
     - 556
     - -50.2
     - 3.0
   * - 16
     - tt
     - 3
     - 13.94
     - 50.62
     - 600.11
     - 107
     - -53.8
     - 9.8
   * - 8
     - ss_hot
     - 1
     - 13.76
     - 50.31
     - 299.57
     - 1389
     - -54.5
     - 5.2
   * - 10
     - ss_hot
     - 2
     - 11.45
     - 50.31
     - 374.29
     - 1364
     - -54.1
     - 7.2
   * - 12
     - ss_hot
     - 2
     - 13.89
     - 50.23
     - 449.20
     - 1373
     - -51.9
     - 5.2
   * - 14
     - ss_hot
     - 3
     - 10.77
     - 50.16
     - 524.36
     - 1150
     - -55.8
     - 14.0
   * - 16
     - ss_hot
     - 3
     - 12.67
     - 50.03
     - 599.59
     - 1057
     - -50.4
     - 5.5
   * - 8
     - ff_cold
     - 0
     - 17.24
     - 50.67
     - 300.00
     - 83
     - -62.7
     - 2.0
   * - 10
     - ff_cold
     - 1
     - 17.78
     - 50.76
     - 374.99
     - 126
     - -61.6
     - 3.0
   * - 12
     - ff_cold
     - 1
     - 21.32
     - 50.82
     - 450.10
     - 434
     - -53.2
     - 6.3
   * - 14
     - ff_cold
     - 2
     - 16.83
     - 50.94
     - 525.00
     - 60
     - -62.8
     - 5.8
   * - 16
     - ff_cold
     - 2
     - 19.41
     - 50.96
     - 600.07
     - 168
     - -50.7
     - 1.8

Standby power was 2.42 mW at tt, 2.26 mW at ss_hot and 3.37 mW at ff_cold.
At ss_hot the loop ends every ratio about 1 to 1.4 ns late and up to
1430 ppm from N fref, still pulling in. Power and duty cycle hardly move
with so small an offset, but the frequency and phase error there are not
settled figures.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Part
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
   * - tuning deck
     - 556
     - 525
     - 561
   * - N = 8
     - 323
     - 324
     - 331
   * - N = 10
     - 254
     - 244
     - 292
   * - N = 12
     - 266
     - 241
     - 352
   * - N = 14
     - 225
     - 222
     - 223
   * - N = 16
     - 220
     - 216
     - 225
   * - standby
     - 24
     - 25
     - 25
   * - whole bench
     - 1878
     - 1808
     - 2021

Each part is the tuning, loop and pump runs of that ratio on one core. The
three corners ran side by side, one core each, in 30 to 34 minutes of wall
time.
