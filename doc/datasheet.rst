Transmit clock PLL datasheet
============================

The IP is a transmit clock PLL for a multi-rate serial-link transmitter in SKY130 at 1.8 V. From a 37.5 MHz reference it delivers 300, 375, 450, 525 or 600 MHz (N = 8, 10, 12, 14 or 16). The oscillator is a source-coupled relaxation oscillator in four bands, tuned by current. A dual-path type-II loop adds proportional current pulses at the oscillator input and integrates on a 10 pF capacitor read by a transconductor. The logic runs a start-up sequence and a band search, detects lock and loss of lock, and holds its codes through a standby state that relocks within a few reference cycles.

This page was generated from the sign-off run in .ci/run on a clean clone at a59a31b by ``python -m model.datasheet build/signoff/pll``. Its figures come from spec/values.csv and from the bench logs at each corner (spec/BENCH/CORNER/command.log or run.log). Every figure names its bench and whether it comes from the loop model or from transistors. The model takes its parameters from block decks at the same corner. The transistor runs and the model's block decks used: transistors, schematic with pll_oscillator extracted.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - 37.5 MHz reference, to the logic and to the detector (pll_core ref)
   * - rst_n
     - in
     - 1
     - reset, active low, asserted asynchronously and released through a two-flop synchroniser
   * - reg_write
     - in
     - 1
     - register write strobe, taken on the rising reference edge
   * - reg_address
     - in
     - 4
     - register address
   * - reg_write_data
     - in
     - 8
     - register write data
   * - reg_read_data
     - out
     - 8
     - the register at reg_address, one cycle later
   * - locked
     - out
     - 1
     - lock flag, as STATUS bit 0
   * - lost_lock
     - out
     - 1
     - sticky lost-lock flag, as STATUS bit 1
   * - calibration_failure
     - out
     - 1
     - the band search found no band that reaches N fref, as STATUS bit 2
   * - refused_write
     - out
     - 1
     - sticky refused-write flag, as STATUS bit 3
   * - state
     - out
     - 4
     - sequencer state, as the STATE register
   * - clk_out
     - out
     - 1
     - 300 to 600 MHz output clock (pll_core)
   * - vdd
     - supply
     - 1
     - 1.8 V supply of every block
   * - vss
     - supply
     - 1
     - ground


The logic (pll_control) and the analog top level (pll_core) are connected inside the IP by the codes fast_settle, osc_enable, pump_enable, hold_n, preset, band, ratio, alpha, icode and div_reset, and by the Gray count gray[2:0].

Registers
---------

Registers are 8 bits wide and written on the rising reference edge. A write that holds an unsupported code, sets a reserved bit or addresses STATE or an unmapped address is refused. It sets the sticky refused flag and changes nothing.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0x0
     - RATIO
     - [2:0] ratio code r, N = 8 + 2r
     - 0x04
     - Codes 5 to 7 are refused. Every accepted write starts a band search.
   * - 0x1
     - CONTROL
     - [0] standby, [1] research_enable, [2] override_enable, [5:4] band
     - 0x02
     - With override_enable set the band field drives the band code and the search is skipped.
   * - 0x2 to 0x6
     - LOOP0 to LOOP4
     - [1:0] alpha code, [6:4] icode
     - 0x31, 0x22, 0x31, 0x32, 0x32
     - Loop codes for ratio codes 0 to 4. Bits 2, 3 and 7 are reserved, and a write that sets one is refused.
   * - 0x8
     - STATUS
     - [0] locked, [1] lost-lock, [2] calibration failure, [3] refused write, [5:4] band driven
     - 0x00
     - Lost-lock and refused write are sticky and cleared by writing one to their bits.
   * - 0x9
     - STATE
     - [3:0] sequencer state
     - 0x00
     - Read only. Writes are refused.


The LOOP resets are the package defaults for ratio codes 0 to 4 (N = 8 to 16).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply vdd
     - 1.8 V +-5 % (1.71 to 1.89 V)
   * - junction temperature
     - -40 to 125 C
   * - reference frequency
     - 37.5 MHz
   * - reference edge
     - 0.5 ns (10 to 90 %) through 50 ohm, as in the benches
   * - output frequency
     - N times the reference, N = 8, 10, 12, 14 or 16


The figures are given at three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - typical
   * - ss_hot
     - ss
     - 1.71
     - 125
     - high
     - high
   * - ff_cold
     - ff
     - 1.89
     - -40
     - low
     - low

Performance at each ratio
-------------------------

The model bench evaluates the sampled loop at the band that the band search keeps at the corner, with parameters from the block benches at that corner, and runs the logic around the per-cycle model for cold lock and relock. Its jitter is an estimate from .noise at the oscillator's bias points and its impulse sensitivity, not a noisy transient. The ratios bench runs the transistor loop and the detector and pump deck at each ratio with nominal devices. The figures with mismatch are in the sign-off summary below.

Corner tt
~~~~~~~~~

From spec/model/tt/command.log and spec/ratios/tt/command.log.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - From
     - N = 8
     - N = 10
     - N = 12
     - N = 14
     - N = 16
   * - band kept by the band search
     - -
     - model bench, model
     - 1
     - 2
     - 2
     - 2
     - 3
   * - control voltage in that band
     - V
     - model bench, model
     - 0.884
     - 0.712
     - 0.887
     - 1.056
     - 0.784
   * - band of the transistor loop
     - -
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 1
     - 2
     - 2
     - 2
     - 3
   * - control voltage of the transistor loop
     - V
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 0.883
     - 0.711
     - 0.884
     - 1.051
     - 0.781
   * - output frequency of the transistor loop
     - MHz
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 299.99
     - 375.05
     - 449.98
     - 524.93
     - 600.11
   * - closed-loop bandwidth
     - MHz
     - model bench, model
     - 2.28
     - 2.54
     - 2.20
     - 2.49
     - 2.53
   * - phase margin
     - deg
     - model bench, model
     - 64.7
     - 70.5
     - 64.4
     - 70.0
     - 67.6
   * - jitter, 10 kHz to 15 MHz, estimate
     - ps rms
     - model bench, model
     - 7.56
     - 7.79
     - 8.01
     - 6.79
     - 7.61
   * - reference spur
     - dBc
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - -56.4
     - -64.7
     - -53.6
     - -49.0
     - -53.8
   * - static phase error
     - ps
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 3.1
     - 17.1
     - 3.1
     - 1.9
     - 9.8
   * - output duty cycle
     - %
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 50.52
     - 50.59
     - 50.60
     - 50.58
     - 50.62
   * - cold lock, band search included
     - us
     - model bench, model
     - 13.01
     - 13.01
     - 13.01
     - 13.01
     - 13.01
   * - relock after 50 us of standby
     - us
     - model bench, model
     - 0.053
     - 0.053
     - 0.053
     - 0.053
     - 0.053
   * - supply power in lock
     - mW
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 15.17
     - 12.80
     - 15.28
     - 18.02
     - 13.94

Jitter by source, integrated from 10 kHz to 15 MHz (model bench, estimate). The reference is taken as noiseless.

.. list-table::
   :header-rows: 1

   * - Source (ps rms)
     - N = 8
     - N = 10
     - N = 12
     - N = 14
     - N = 16
   * - load gate
     - 4.72
     - 4.88
     - 5.28
     - 4.7
     - 4.95
   * - input mirror
     - 4.57
     - 4.61
     - 4.59
     - 3.59
     - 4.38
   * - sinks
     - 1.85
     - 1.98
     - 1.98
     - 1.72
     - 1.94
   * - loads
     - 1.82
     - 1.91
     - 1.99
     - 1.72
     - 1.87
   * - gm path
     - 1.88
     - 1.77
     - 1.89
     - 1.53
     - 1.78
   * - fixed current
     - 1.27
     - 1.45
     - 1.29
     - 0.962
     - 1.31
   * - pair
     - 0.977
     - 1.29
     - 1.12
     - 1.1
     - 1.13
   * - proportional pump overlap
     - 0.58
     - 0.595
     - 0.583
     - 0.45
     - 0.572
   * - divider and detector
     - 0.513
     - 0.532
     - 0.504
     - 0.528
     - 0.534
   * - bias
     - 0.411
     - 0.513
     - 0.421
     - 0.338
     - 0.427
   * - oscillator other
     - 0.678
     - 0.455
     - 0.421
     - 0.34
     - 0.127
   * - transconductor steering
     - 0.00946
     - 0.00946
     - 0.00941
     - 0.00833
     - 0.00921
   * - proportional pump idle
     - 0.00646
     - 0.00771
     - 0.00633
     - 0.00512
     - 0.00706
   * - bias users estimated
     - 7.65e-06
     - 8.63e-06
     - 7.64e-06
     - 5.73e-06
     - 8.01e-06
   * - reference
     - 0
     - 0
     - 0
     - 0
     - 0
   * - total
     - 7.56
     - 7.79
     - 8.01
     - 6.79
     - 7.61


Corner ss_hot
~~~~~~~~~~~~~

From spec/model/ss_hot/command.log and spec/ratios/ss_hot/command.log.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - From
     - N = 8
     - N = 10
     - N = 12
     - N = 14
     - N = 16
   * - band kept by the band search
     - -
     - model bench, model
     - 1
     - 2
     - 2
     - 3
     - 3
   * - control voltage in that band
     - V
     - model bench, model
     - 1.081
     - 0.885
     - 1.088
     - 0.821
     - 0.971
   * - band of the transistor loop
     - -
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 1
     - 2
     - 2
     - 3
     - 3
   * - control voltage of the transistor loop
     - V
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 1.068
     - 0.871
     - 1.072
     - 0.808
     - 0.955
   * - output frequency of the transistor loop
     - MHz
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 299.57
     - 374.56
     - 449.20
     - 525.19
     - 599.59
   * - closed-loop bandwidth
     - MHz
     - model bench, model
     - 2.15
     - 2.40
     - 2.00
     - 2.32
     - 2.24
   * - phase margin
     - deg
     - model bench, model
     - 69.7
     - 73.3
     - 69.4
     - 70.0
     - 71.3
   * - jitter, 10 kHz to 15 MHz, estimate
     - ps rms
     - model bench, model
     - 11.18
     - 12.13
     - 11.99
     - 13.27
     - 11.88
   * - reference spur
     - dBc
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - -54.5
     - -52.7
     - -51.9
     - -54.4
     - -50.4
   * - static phase error
     - ps
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 5.2
     - 7.3
     - 5.2
     - 13.6
     - 5.5
   * - output duty cycle
     - %
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 50.31
     - 50.32
     - 50.23
     - 50.16
     - 50.03
   * - cold lock, band search included
     - us
     - model bench, model
     - 13.15
     - 13.01
     - 13.15
     - 13.01
     - 13.01
   * - relock after 50 us of standby
     - us
     - model bench, model
     - 0.080
     - 0.080
     - 0.080
     - 0.080
     - 0.080
   * - supply power in lock
     - mW
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 13.76
     - 11.54
     - 13.89
     - 10.88
     - 12.67

Jitter by source, integrated from 10 kHz to 15 MHz (model bench, estimate). The reference is taken as noiseless.

.. list-table::
   :header-rows: 1

   * - Source (ps rms)
     - N = 8
     - N = 10
     - N = 12
     - N = 14
     - N = 16
   * - load gate
     - 8.2
     - 9.31
     - 9.3
     - 10.4
     - 9.28
   * - sinks
     - 3.69
     - 4.12
     - 3.77
     - 4.82
     - 4.11
   * - input mirror
     - 4.39
     - 4.36
     - 4.39
     - 4.47
     - 4
   * - loads
     - 3.4
     - 3.58
     - 3.45
     - 3.88
     - 3.5
   * - gm path
     - 2.19
     - 2.15
     - 2.18
     - 2.17
     - 2
   * - pair
     - 2.01
     - 1.81
     - 2.03
     - 1.6
     - 1.83
   * - fixed current
     - 1.2
     - 1.32
     - 1.2
     - 1.35
     - 1.15
   * - divider and detector
     - 0.639
     - 0.667
     - 0.618
     - 0.662
     - 0.65
   * - proportional pump overlap
     - 0.611
     - 0.613
     - 0.608
     - 0.63
     - 0.563
   * - bias
     - 0.412
     - 0.492
     - 0.425
     - 0.451
     - 0.408
   * - oscillator other
     - 1.45
     - 1.01
     - 0.877
     - 0.301
     - 0.247
   * - transconductor steering
     - 0.0164
     - 0.0144
     - 0.0162
     - 0.0141
     - 0.0137
   * - proportional pump idle
     - 0.0102
     - 0.0123
     - 0.00968
     - 0.0127
     - 0.0103
   * - bias users estimated
     - 5.14e-06
     - 5.69e-06
     - 5.04e-06
     - 5.94e-06
     - 4.98e-06
   * - reference
     - 0
     - 0
     - 0
     - 0
     - 0
   * - total
     - 11.2
     - 12.1
     - 12
     - 13.3
     - 11.9


Corner ff_cold
~~~~~~~~~~~~~~

From spec/model/ff_cold/command.log and spec/ratios/ff_cold/command.log.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - From
     - N = 8
     - N = 10
     - N = 12
     - N = 14
     - N = 16
   * - band kept by the band search
     - -
     - model bench, model
     - 0
     - 1
     - 1
     - 2
     - 2
   * - control voltage in that band
     - V
     - model bench, model
     - 0.763
     - 0.792
     - 0.971
     - 0.736
     - 0.865
   * - band of the transistor loop
     - -
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 0
     - 1
     - 1
     - 2
     - 2
   * - control voltage of the transistor loop
     - V
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 0.765
     - 0.793
     - 0.972
     - 0.736
     - 0.863
   * - output frequency of the transistor loop
     - MHz
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 300.00
     - 375.00
     - 450.10
     - 525.02
     - 600.07
   * - closed-loop bandwidth
     - MHz
     - model bench, model
     - 2.43
     - 2.65
     - 2.33
     - 2.76
     - 2.70
   * - phase margin
     - deg
     - model bench, model
     - 59.3
     - 68.3
     - 61.6
     - 64.1
     - 65.1
   * - jitter, 10 kHz to 15 MHz, estimate
     - ps rms
     - model bench, model
     - 6.27
     - 5.62
     - 5.72
     - 5.73
     - 5.46
   * - reference spur
     - dBc
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - -62.7
     - -59.7
     - -53.2
     - -57.3
     - -50.7
   * - static phase error
     - ps
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 2.0
     - 3.0
     - 6.3
     - 3.1
     - 1.8
   * - output duty cycle
     - %
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 50.67
     - 50.76
     - 50.82
     - 50.94
     - 50.96
   * - cold lock, band search included
     - us
     - model bench, model
     - 13.01
     - 13.01
     - 13.01
     - 13.01
     - 13.01
   * - relock after 50 us of standby
     - us
     - model bench, model
     - 0.053
     - 0.053
     - 0.053
     - 0.053
     - 0.053
   * - supply power in lock
     - mW
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 17.24
     - 17.91
     - 21.32
     - 16.98
     - 19.41

Jitter by source, integrated from 10 kHz to 15 MHz (model bench, estimate). The reference is taken as noiseless.

.. list-table::
   :header-rows: 1

   * - Source (ps rms)
     - N = 8
     - N = 10
     - N = 12
     - N = 14
     - N = 16
   * - input mirror
     - 4.66
     - 4.12
     - 4.19
     - 4.22
     - 3.9
   * - load gate
     - 2.61
     - 2.51
     - 2.98
     - 2.65
     - 2.74
   * - gm path
     - 1.55
     - 1.4
     - 1.49
     - 1.42
     - 1.4
   * - sinks
     - 1.6
     - 1.25
     - 1.19
     - 1.27
     - 1.14
   * - fixed current
     - 1.3
     - 1.21
     - 1.07
     - 1.23
     - 1.08
   * - loads
     - 1.21
     - 1.14
     - 0.886
     - 1.08
     - 1.08
   * - pair
     - 1.34
     - 1.11
     - 0.292
     - 1.01
     - 0.961
   * - proportional pump overlap
     - 0.545
     - 0.483
     - 0.475
     - 0.506
     - 0.461
   * - divider and detector
     - 0.416
     - 0.423
     - 0.405
     - 0.436
     - 0.43
   * - bias
     - 0.405
     - 0.425
     - 0.352
     - 0.388
     - 0.35
   * - oscillator other
     - 0.539
     - 0.378
     - 0.353
     - 0.236
     - 0.207
   * - transconductor steering
     - 0.0061
     - 0.00569
     - 0.00573
     - 0.00588
     - 0.00557
   * - proportional pump idle
     - 0.00423
     - 0.0041
     - 0.00352
     - 0.00435
     - 0.00384
   * - bias users estimated
     - 1.17e-05
     - 1.04e-05
     - 9.33e-06
     - 1.12e-05
     - 9.68e-06
   * - reference
     - 0
     - 0
     - 0
     - 0
     - 0
   * - total
     - 6.27
     - 5.62
     - 5.72
     - 5.73
     - 5.46


Standby power
-------------

In standby the oscillator, the pumps and the divider stop, but the bias stays on and the transconductor steers its output currents into a dump, so that its filtered gate and Gm device stay settled and the loop restarts within a few reference cycles. By the transconductor bench, that steered current accounts for 0.9 to 1.9 mW at tt over the control window. The figures below are the whole of pll_core in standby at N = 16.

.. list-table::
   :header-rows: 1

   * - Corner
     - Standby power (mW)
     - From
   * - tt
     - 2.42
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - ss_hot
     - 2.26
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - ff_cold
     - 3.37
     - ratios bench, transistors, schematic with pll_oscillator extracted

Sign-off summary
----------------

Each row gives the value nearest its limit over the corners, samples and conditions of the run. The mismatch rows (reference spur, static phase error, duty cycle) run ten fixed-seed samples at each corner at 600 MHz.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - From
   * - lowest frequency reached, band 0 (transistors, oscillator bench)
     - at most 300
     - 229.3
     - MHz
     - ff_cold
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - highest frequency reached, band 3 (transistors, oscillator bench)
     - at least 600
     - 709.5
     - MHz
     - ss_hot
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - least overlap between adjacent bands (transistors, oscillator bench)
     - at least 5
     - 29.74
     - %
     - ss_hot
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - reference spur at 600 MHz (detector and pump bench)
     - at most -35
     - -43.98
     - dBc
     - ss_hot sample 6
     - pump bench, transistors, schematic with pll_oscillator extracted
   * - static phase error, magnitude, before trim, with mismatch (detector and pump bench)
     - at most 200
     - 33.14
     - ps
     - ss_hot sample 7
     - pump bench, transistors, schematic with pll_oscillator extracted
   * - output duty cycle at 600 MHz with mismatch (buffer bench)
     - 45 to 55
     - 51.59
     - %
     - ff_cold sample 8
     - duty bench, transistors, schematic with pll_oscillator extracted
   * - least closed-loop bandwidth over every ratio and band (model)
     - at least 1
     - 2
     - MHz
     - ss_hot
     - model bench, model
   * - greatest closed-loop bandwidth over every ratio and band (model)
     - at most 3
     - 2.759
     - MHz
     - ff_cold
     - model bench, model
   * - least phase margin over every ratio and band (model)
     - at least 55
     - 59.34
     - deg
     - ff_cold
     - model bench, model
   * - integrated jitter 10 kHz to 15 MHz at 600 MHz, estimated from .noise and the ISF (model)
     - at most 15
     - 11.88
     - ps
     - ss_hot
     - model bench, model
   * - cold lock including band search (model)
     - at most 40
     - 13.15
     - us
     - ss_hot
     - model bench, model
   * - relock to within 1 % of frequency after 50 us of standby (model)
     - at most 1
     - 0.08
     - us
     - ss_hot
     - model bench, model
   * - relock within 0.5 us after 50 us of standby (model, stretch)
     - at most 0.5
     - 0.08
     - us
     - ss_hot
     - model bench, model
   * - peak-to-peak phase error over the last 10 reference cycles, typical corner (transistors)
     - at most 50
     - 4.272
     - ps
     - tt
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - output frequency error over the last 10 reference cycles, typical corner (transistors)
     - at most 500
     - 10.78
     - ppm
     - tt
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - peak-to-peak phase error over the last 10 reference cycles (transistors)
     - at most 50
     - 14.47
     - ps
     - ss_hot
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - output frequency error over the last 10 reference cycles (transistors)
     - at most 500
     - 55.06
     - ppm
     - ss_hot
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - mean phase error over the last 10 reference cycles, magnitude, after the 2 ns step from a preset 1 % off in frequency (transistors)
     - at most 200
     - 14.47
     - ps
     - ss_hot
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - supply power in lock at 600 MHz, typical corner (transistors)
     - at most 20
     - 13.94
     - mW
     - tt
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - model against transistors on the response to a phase step
     - at most 20
     - 11.96
     - %
     - ss_hot
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - failed cases of the logic's self-checking bench around the model
     - at most 0
     - 0
     - -
     - tt
     - logic bench, RTL around the model
   * - cases run by the logic's self-checking bench
     - at least 8
     - 21
     - -
     - tt
     - logic bench, RTL around the model
   * - outputs unknown after reset in Icarus
     - at most 0
     - 0
     - -
     - tt
     - logic bench, RTL around the model
   * - worst setup slack, slow and fast corners, 5 % derate (stock OpenROAD flow)
     - at least 0
     - 1.387
     - ns
     - tt
     - flow bench, routed logic
   * - worst hold slack, slow and fast corners, 5 % derate (stock OpenROAD flow)
     - at least 0
     - 0.1157
     - ns
     - tt
     - flow bench, routed logic
   * - routing and DRC violations after detailed routing (stock OpenROAD flow)
     - at most 0
     - 0
     - -
     - tt
     - flow bench, routed logic
   * - highest frequency reached, band 3, slow corner at -40 C (transistors, oscillator bench)
     - at least 600
     - 624.6
     - MHz
     - ss_hot temp=-40
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - lowest frequency reached, band 0, fast corner at 125 C and at both supplies (transistors, oscillator bench)
     - at most 300
     - 215
     - MHz
     - ff_cold temp=125 vdd=1.89
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - least overlap between adjacent bands at both crossings (transistors, oscillator bench)
     - at least 5
     - 15.18
     - %
     - ss_hot temp=-40
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - failed or unrun cases of the logic bench on the routed netlist (stock OpenROAD flow, kit cell models)
     - at most 0
     - 0
     - -
     - tt
     - flow bench, routed logic
   * - unknown output bits after reset on the routed netlist (stock OpenROAD flow, kit cell models)
     - at most 0
     - 0
     - -
     - tt
     - flow bench, routed logic
   * - reference spur, worst over the five ratios (detector and pump bench at each ratio)
     - at most -35
     - -48.96
     - dBc
     - tt
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - static phase error, magnitude, worst over the five ratios (detector and pump bench at each ratio)
     - at most 200
     - 17.07
     - ps
     - tt
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - least output duty cycle over the five ratios (closed loop on transistors in lock)
     - at least 45
     - 50.03
     - %
     - ss_hot
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - greatest output duty cycle over the five ratios (closed loop on transistors in lock)
     - at most 55
     - 50.96
     - %
     - ff_cold
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - supply power in lock, worst over the five ratios, typical corner (closed loop on transistors)
     - at most 20
     - 18.02
     - mW
     - tt
     - ratios bench, transistors, schematic with pll_oscillator extracted

Logic implementation
--------------------

From spec/flow/tt/command.log (the logic's OpenROAD flow at its own slow and fast corners, and gate-level simulation of the routed netlist).

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Value
   * - worst setup slack
     - ns
     - 1.39
   * - worst hold slack
     - ns
     - 0.116
   * - routing and DRC violations
     - -
     - 0
   * - gate-level cases run
     - -
     - 21
   * - gate-level cases failed
     - -
     - 0
   * - unknown outputs in gate-level simulation
     - -
     - 0

Plots
-----

.. figure:: tuning_curves.png

   Frequency against vctrl in every band at each corner, from the model bench's tuning decks (dotted lines at the five output frequencies).

.. figure:: lock_transient.png

   Lock transient of the transistor loop at tt (loop bench, loop_cycles.csv).

.. figure:: phase_noise.png

   Phase noise at 600 MHz by source at tt (model bench, estimate).

.. figure:: layout_oscillator.png

   Layout of pll_oscillator, drawn by layout/pll_oscillator.tcl (make layout-plot).

.. figure:: flow_routed.png

   The logic after routing, the flow's own picture (make flow-plot) from the run that the Logic flow document names. The flow figures above are from the sign-off run.
