Transmit clock PLL datasheet
============================

The IP is a transmit clock PLL for a multi-rate serial-link transmitter in SKY130 at 1.8 V. From a 37.5 MHz reference it delivers 300, 375, 450, 525 or 600 MHz (N = 8, 10, 12, 14 or 16). The oscillator is a source-coupled relaxation oscillator in four bands, tuned by current. A dual-path type-II loop adds proportional current pulses at the oscillator input and integrates on a 10 pF capacitor read by a transconductor. The logic runs a start-up sequence and a band search, detects lock and loss of lock, and holds its codes through a standby state that relocks within a few reference cycles.

This page was generated from the sign-off run clean-clone CI run at 6d4aac8 by ``python -m doc.datasheet build/signoff/pll``. Its figures come from spec/values.csv and from the bench logs at each corner (spec/BENCH/CORNER/command.log or run.log). Every figure names its bench and whether it comes from the loop model or from transistors. The model takes its parameters from block decks at the same corner. The transistor runs and the model's block decks used: transistors, schematic with pll_oscillator extracted.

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
     - 0x11, 0x11, 0x12, 0x12, 0x12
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

Register interface
------------------

The register interface is synchronous to ref_clk. reg_write, reg_address and reg_write_data are sampled on the rising edge of ref_clk and must meet its setup and hold time there. reg_read_data shows the register at reg_address from the next rising edge. A write that is refused sets refused_write and changes nothing else.

The logic leaves reset through a 2-flop reset synchroniser (pll_reset_synchroniser), and the register block is reset by its output. A write on any of the first 2 rising edges of ref_clk after rst_n rises is dropped without being flagged, because refused_write is held in reset with the registers. The first write is taken on edge 3. A write must therefore wait at least 2 edges after the release of rst_n, and its effect can be confirmed by reading the register back.

Codes
-----

The codes below are those of pll_pkg and of the blocks that they drive (Architecture, Blocks and ports).

.. list-table::
   :header-rows: 1

   * - Code
     - Bits
     - Values
     - Register
   * - state
     - 4
     - 0 RESET, 1 BIAS_WAIT, 2 SEARCH_START, 3 SEARCH, 4 ALIGN, 5 ACQUIRE, 6 LOCKED, 7 STANDBY, 8 WAKE
     - STATE, state
   * - band
     - 2
     - 0 to 3, from the slowest band to the fastest
     - STATUS[5:4], CONTROL[5:4]
   * - ratio
     - 3
     - 0 (N = 8), 1 (N = 10), 2 (N = 12), 3 (N = 14), 4 (N = 16); 5 to 7 refused
     - RATIO
   * - alpha
     - 2
     - 0 to 3, proportional current alpha iosc with alpha = (3 + code)/16
     - LOOP0 to LOOP4 [1:0]
   * - icode
     - 3
     - 0 to 7, integral current 2 (code + 1) uA
     - LOOP0 to LOOP4 [6:4]
   * - preset
     - 2
     - 0 none, 1 low, 2 mid, 3 high
     - none (inside pll_core)


Lock detection
--------------

Each reference cycle the lock detector (pll_lock_detector) adds one for the reference edge and subtracts the divided cycles seen, from the synchronised Gray count. While the loop acquires, a sum within +-1 divided cycle counts as in window. After 128 consecutive cycles in window (LOCK_CYCLES) locked is asserted, and STATE moves to LOCKED on the next edge. From then on a single divided cycle gained or lost is a slip. A slip clears locked, sets the sticky lost_lock flag and sends the sequencer back to a band search, or to ALIGN with research_enable clear.

The lock detector does not look at the band search's result. calibration_failure is set when no band reaches N times the reference from its window edge. The sequencer still runs the loop in the nearest band, so locked alone does not show that the search succeeded. clk_out is at N times the reference only while locked is asserted and calibration_failure is clear.

Sequences
---------

The sequencer (pll_sequencer) counts in reference cycles, one cycle being 26.7 ns at 37.5 MHz. The cycle counts below are its constants in pll_pkg and the transitions of its state machine. Every code to pll_core is registered from the next state, so it changes on the edge that enters the state.

Power-up
~~~~~~~~

The table runs from the release of rst_n with standby clear. With override_enable set, SEARCH_START goes to ALIGN and the band search is skipped.

.. list-table::
   :header-rows: 1

   * - Step
     - State
     - Reference cycles
     - Time (us)
     - What happens
   * - reset release
     - RESET
     - 2
     - 0.0533
     - rst_n passes the 2-flop reset synchroniser, which takes 1 to 2 cycles after an asynchronous release; register writes are dropped
   * - reset
     - RESET
     - 1
     - 0.0267
     - every code at its reset value, oscillator off
   * - bias wait
     - BIAS_WAIT
     - 48
     - 1.28
     - oscillator on, fast_settle high, vctrl preset to mid window
   * - search start
     - SEARCH_START
     - 2
     - 0.0533
     - ratio code taken from RATIO
   * - band search
     - SEARCH
     - 361
     - 9.63
     - each of the 4 bands settles 8 cycles and is counted 64, then the kept band is counted again from the window edge, and one cycle passes for the registered done
   * - align
     - ALIGN
     - 10
     - 0.267
     - vctrl preset to mid window for 8 cycles, divider held
   * - acquire
     - ACQUIRE
     - 129
     - 3.44
     - divider and pumps released, then the lock detector, which flags lock after 128 cycles in its window at the earliest


The logic bench measured 552 cycles (14.72 us) from the release of rst_n to locked, in cases cold_lock_n8 to cold_lock_n16, at b519343 (Architecture, Band search).

Standby entry and exit
~~~~~~~~~~~~~~~~~~~~~~

Standby is entered and left by writing bit 0 of CONTROL. The edges count from the rising edge of ref_clk on which the write is taken. Standby is entered from any running state, and from BIAS_WAIT at its end. The exit goes through WAKE for 4 cycles (WAKE_CYCLES) and then to ACQUIRE, or to a band search if RATIO was written in standby or no search has completed. Setting bit 0 again during WAKE returns to STANDBY.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Edge after the write
     - Time (us)
     - State
     - What happens
   * - entry
     - 0
     - 0
     - any
     - CONTROL written with bit 0 set
   * - entry
     - 1
     - 0.0267
     - STANDBY
     - osc_enable, pump_enable and hold_n low, div_reset high; band, vctrl and loop codes held
   * - exit
     - 0
     - 0
     - STANDBY
     - CONTROL written with bit 0 clear
   * - exit
     - 1
     - 0.0267
     - WAKE
     - osc_enable high, divider and pumps still held
   * - exit
     - 5
     - 0.133
     - ACQUIRE
     - div_reset low; pumps and hold gate released on the next falling edge
   * - exit
     - 6
     - 0.16
     - ACQUIRE
     - lock detector released, armed if the loop was locked before standby
   * - exit
     - 134
     - 3.57
     - LOCKED
     - earliest lock flag


Reference input and clock output
--------------------------------

ref_clk drives the logic and the detector's receiver in pll_core. The logic acts on the rising edge, except the flip-flop that releases the pumps, which acts on the falling edge. The benches drive ref_clk with a 50 % duty cycle, and every figure on this page holds only for the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - frequency
     - 37.5 MHz
   * - active edge
     - rising, the falling edge releasing the pumps
   * - duty cycle
     - 50 %, as in the benches
   * - edge
     - 0.5 ns (10 to 90 %)
   * - source impedance
     - 50 ohm
   * - noise
     - taken as noiseless in the jitter estimate
   * - clk_out load
     - 50 fF, as in the benches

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


The figures are given at the corners below. The tuning, pump, duty, model, proportional_pump and integral_pump benches run at every corner, the loop and ratios benches at tt, ss_hot and ff_cold only, and the ripple_loop bench at tt only.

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
   * - fs_cold
     - fs
     - 1.71
     - -40
     - high
     - high
   * - sf_hot
     - sf
     - 1.89
     - 125
     - low
     - low


The control window runs between the bias ladder's preset taps vpreset_low and vpreset_high, which the tuning bench reads from its own bias at each corner. The supply gain is the change of the oscillator's frequency with vdd at its 600 MHz lock point in the band that the search keeps for N = 16, with vctrl held. Both are transistor figures of the tuning bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - vpreset_low (V)
     - vpreset_mid (V)
     - vpreset_high (V)
     - Supply gain at 600 MHz (MHz/V)
     - From
   * - tt
     - 0.474
     - 0.869
     - 1.264
     - 89
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - ss_hot
     - 0.451
     - 0.825
     - 1.200
     - 41
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - ff_cold
     - 0.498
     - 0.912
     - 1.327
     - 75
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - fs_cold
     - 0.450
     - 0.825
     - 1.200
     - 114
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - sf_hot
     - 0.498
     - 0.912
     - 1.327
     - 35
     - tuning bench, transistors, schematic with pll_oscillator extracted

Performance at each ratio
-------------------------

The model bench evaluates the sampled loop at the band that the band search keeps at the corner, with parameters from the block benches at that corner, and runs the logic around the per-cycle model for cold lock and relock. Its jitter is an estimate from .noise at the oscillator's bias points and its impulse sensitivity, not a noisy transient. The bench makes it at N = 16 alone, because the jitter row judges 600 MHz, and the other ratios' estimates are given in Phase noise and jitter, Other ratios (make noise-ratios). The ratios bench runs the transistor loop and the detector and pump deck at each ratio with nominal devices. The figures with mismatch are in the sign-off summary below. The model bench runs at every corner, and the ratios bench at tt, ss_hot and ff_cold only.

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
     - 1
     - 2
     - 2
     - 3
   * - control voltage in that band
     - V
     - model bench, model
     - 0.803
     - 1.049
     - 0.807
     - 0.980
     - 0.699
   * - band of the transistor loop
     - -
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 1
     - 1
     - 2
     - 2
     - 3
   * - control voltage of the transistor loop
     - V
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 0.804
     - 1.051
     - 0.806
     - 0.978
     - 0.697
   * - output frequency of the transistor loop
     - MHz
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 300.11
     - 374.93
     - 450.16
     - 525.04
     - 600.35
   * - closed-loop bandwidth
     - MHz
     - model bench, model
     - 1.99
     - 1.93
     - 2.35
     - 2.27
     - 2.25
   * - phase margin
     - deg
     - model bench, model
     - 73.4
     - 74.8
     - 75.0
     - 75.7
     - 74.8
   * - jitter, 10 kHz to 15 MHz, estimate
     - ps rms
     - model bench, model
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - 7.95
   * - reference spur
     - dBc
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - -61.5
     - -50.4
     - -57.2
     - -46.8
     - -71.1
   * - static phase error
     - ps
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 12.3
     - 9.4
     - 12.3
     - 7.8
     - 24.4
   * - output duty cycle
     - %
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 50.51
     - 50.53
     - 50.57
     - 50.55
     - 50.61
   * - cold lock, band search included
     - us
     - model bench, model
     - 14.72
     - 14.72
     - 14.72
     - 14.72
     - 14.72
   * - relock after 50 us of standby
     - us
     - model bench, model
     - 0.240
     - 0.240
     - 0.240
     - 0.240
     - 0.240
   * - supply power in lock
     - mW
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 15.11
     - 18.83
     - 15.33
     - 17.96
     - 13.87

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
     - 1.046
     - 0.850
     - 1.053
     - 0.786
     - 0.936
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
     - 1.049
     - 0.851
     - 1.053
     - 0.785
     - 0.935
   * - output frequency of the transistor loop
     - MHz
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 300.44
     - 376.09
     - 450.61
     - 526.82
     - 601.36
   * - closed-loop bandwidth
     - MHz
     - model bench, model
     - 1.96
     - 1.84
     - 2.28
     - 2.11
     - 2.06
   * - phase margin
     - deg
     - model bench, model
     - 76.0
     - 74.7
     - 76.9
     - 76.0
     - 76.7
   * - jitter, 10 kHz to 15 MHz, estimate
     - ps rms
     - model bench, model
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - 12.38
   * - reference spur
     - dBc
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - -53.0
     - -54.4
     - -48.7
     - -60.6
     - -48.8
   * - static phase error
     - ps
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 0.7
     - 8.7
     - 0.7
     - 22.2
     - 0.4
   * - output duty cycle
     - %
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 50.31
     - 50.27
     - 50.19
     - 50.14
     - 50.01
   * - cold lock, band search included
     - us
     - model bench, model
     - 14.85
     - 14.72
     - 14.88
     - 14.72
     - 14.72
   * - relock after 50 us of standby
     - us
     - model bench, model
     - 0.240
     - 0.240
     - 0.240
     - 0.240
     - 0.240
   * - supply power in lock
     - mW
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 13.82
     - 11.54
     - 14.05
     - 10.93
     - 12.73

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
     - 0
     - 1
     - 1
     - 2
   * - control voltage in that band
     - V
     - model bench, model
     - 0.717
     - 0.936
     - 0.933
     - 1.109
     - 0.823
   * - band of the transistor loop
     - -
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 0
     - 0
     - 1
     - 1
     - 2
   * - control voltage of the transistor loop
     - V
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 0.722
     - 0.947
     - 0.934
     - 1.113
     - 0.823
   * - output frequency of the transistor loop
     - MHz
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 300.03
     - 375.00
     - 450.00
     - 524.85
     - 600.05
   * - closed-loop bandwidth
     - MHz
     - model bench, model
     - 2.08
     - 2.05
     - 2.35
     - 2.36
     - 2.35
   * - phase margin
     - deg
     - model bench, model
     - 69.9
     - 71.2
     - 73.4
     - 74.4
     - 72.8
   * - jitter, 10 kHz to 15 MHz, estimate
     - ps rms
     - model bench, model
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - 5.87
   * - reference spur
     - dBc
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - -81.8
     - -55.5
     - -52.1
     - -46.8
     - -57.6
   * - static phase error
     - ps
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 11.2
     - 4.7
     - 3.8
     - 13.2
     - 4.7
   * - output duty cycle
     - %
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 50.66
     - 50.73
     - 50.81
     - 50.82
     - 50.95
   * - cold lock, band search included
     - us
     - model bench, model
     - 14.72
     - 14.72
     - 14.72
     - 14.72
     - 14.72
   * - relock after 50 us of standby
     - us
     - model bench, model
     - 0.213
     - 0.213
     - 0.213
     - 0.213
     - 0.213
   * - supply power in lock
     - mW
     - ratios bench, transistors, schematic with pll_oscillator extracted
     - 17.21
     - 21.48
     - 21.44
     - 25.05
     - 19.38

Corner fs_cold
~~~~~~~~~~~~~~

From spec/model/fs_cold/command.log. The ratios bench is not run at this corner.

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
     - 0.972
     - 0.750
     - 0.982
     - 0.674
     - 0.852
   * - band of the transistor loop
     - -
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
   * - control voltage of the transistor loop
     - V
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
   * - output frequency of the transistor loop
     - MHz
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
   * - closed-loop bandwidth
     - MHz
     - model bench, model
     - 1.85
     - 1.78
     - 2.20
     - 2.10
     - 2.05
   * - phase margin
     - deg
     - model bench, model
     - 78.1
     - 77.9
     - 78.4
     - 78.5
     - 78.5
   * - jitter, 10 kHz to 15 MHz, estimate
     - ps rms
     - model bench, model
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - 8.71
   * - reference spur
     - dBc
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
   * - static phase error
     - ps
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
   * - output duty cycle
     - %
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
   * - cold lock, band search included
     - us
     - model bench, model
     - 14.72
     - 14.72
     - 14.72
     - 14.72
     - 14.72
   * - relock after 50 us of standby
     - us
     - model bench, model
     - 0.213
     - 0.213
     - 0.213
     - 0.213
     - 0.213
   * - supply power in lock
     - mW
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner

Corner sf_hot
~~~~~~~~~~~~~

From spec/model/sf_hot/command.log. The ratios bench is not run at this corner.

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
     - 0.886
     - 0.912
     - 1.083
     - 0.860
     - 0.980
   * - band of the transistor loop
     - -
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
   * - control voltage of the transistor loop
     - V
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
   * - output frequency of the transistor loop
     - MHz
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
   * - closed-loop bandwidth
     - MHz
     - model bench, model
     - 2.23
     - 2.22
     - 2.59
     - 2.60
     - 2.54
   * - phase margin
     - deg
     - model bench, model
     - 65.1
     - 65.6
     - 71.1
     - 68.7
     - 70.1
   * - jitter, 10 kHz to 15 MHz, estimate
     - ps rms
     - model bench, model
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - in Phase noise and jitter, Other ratios (make noise-ratios)
     - 7.87
   * - reference spur
     - dBc
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
   * - static phase error
     - ps
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
   * - output duty cycle
     - %
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
   * - cold lock, band search included
     - us
     - model bench, model
     - 14.72
     - 14.72
     - 14.72
     - 14.72
     - 14.72
   * - relock after 50 us of standby
     - us
     - model bench, model
     - 0.187
     - 0.187
     - 0.187
     - 0.213
     - 0.187
   * - supply power in lock
     - mW
     - ratios bench, not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner
     - not run at this corner

Jitter by source
----------------

The model bench's estimate at N = 16 (600 MHz), integrated from 10 kHz to 15 MHz, in the band that the search keeps, at the register default alpha code and the detector overlap measured at the corner. The reference is taken as noiseless.

.. list-table::
   :header-rows: 1

   * - Source
     - Unit
     - tt
     - ss_hot
     - ff_cold
     - fs_cold
     - sf_hot
   * - load gate
     - ps rms
     - 5.36
     - 9.71
     - 2.92
     - 6.32
     - 5.5
   * - input mirror
     - ps rms
     - 4.42
     - 4.15
     - 4.23
     - 4.43
     - 3.79
   * - sinks
     - ps rms
     - 1.97
     - 4.24
     - 1.14
     - 2.32
     - 2.16
   * - loads
     - ps rms
     - 1.96
     - 3.64
     - 1.12
     - 2.15
     - 2.09
   * - gm path
     - ps rms
     - 1.55
     - 1.97
     - 1.39
     - 1.22
     - 2.07
   * - pair
     - ps rms
     - 1.13
     - 1.79
     - 0.958
     - 0.833
     - 1.35
   * - fixed current
     - ps rms
     - 1.55
     - 1.36
     - 1.35
     - 1.71
     - 1.02
   * - bias
     - ps rms
     - 0.791
     - 0.799
     - 0.639
     - 0.84
     - 0.617
   * - divider and detector
     - ps rms
     - 0.499
     - 0.619
     - 0.397
     - 0.444
     - 0.603
   * - proportional pump overlap
     - ps rms
     - 0.475
     - 0.553
     - 0.372
     - 0.421
     - 0.454
   * - oscillator other
     - ps rms
     - 0.127
     - 0.247
     - 0.207
     - 0.106
     - 0.443
   * - transconductor steering
     - ps rms
     - 0.00911
     - 0.0141
     - 0.00567
     - 0.00971
     - 0.0102
   * - proportional pump idle
     - ps rms
     - 0.0067
     - 0.00984
     - 0.00403
     - 0.00476
     - 0.00769
   * - bias users estimated
     - ps rms
     - 8.5e-06
     - 4.87e-06
     - 1.06e-05
     - 1.78e-05
     - 3.65e-06
   * - reference
     - ps rms
     - 0
     - 0
     - 0
     - 0
     - 0
   * - total
     - ps rms
     - 7.95
     - 12.4
     - 5.87
     - 8.71
     - 7.87
   * - band
     - -
     - 3
     - 3
     - 2
     - 3
     - 2
   * - proportional alpha code
     - -
     - 2
     - 2
     - 2
     - 2
     - 2
   * - detector overlap
     - ps
     - 183
     - 233
     - 147
     - 192
     - 170

Standby power
-------------

In standby the oscillator, the pumps and the divider stop, but the bias stays on and the transconductor steers its output currents into a dump, so that its filtered gate and Gm device stay settled and the loop restarts within a few reference cycles. By the transconductor bench, that steered current accounts for 0.9 to 1.9 mW at tt over the control window. The figures below are the whole of pll_core in standby at N = 16.

.. list-table::
   :header-rows: 1

   * - Corner
     - Standby power (mW)
     - From
   * - tt
     - 2.35
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - ss_hot
     - 2.27
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - ff_cold
     - 3.33
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - fs_cold
     - not run at this corner
     - ratios bench
   * - sf_hot
     - not run at this corner
     - ratios bench

Supply ripple
-------------

The oscillator and its transconductor run from vdd. The IP has no regulator, so a ripple on vdd moves the output frequency, and the loop removes it only below its bandwidth. The model bench measures the supply gain at the N = 16 lock point with a 20 mV peak-to-peak sine on vdd, one transient of the blocks from bias to prescaler a ripple frequency, and takes it through the sampled loop at the register defaults. The table gives the worst of the ripple frequencies from 1 to 50 MHz and the ripple that would keep the periodic jitter at 20 ps, by scaling. The specification states 20 mV peak-to-peak from 0.1 to 50 MHz with at most 20 ps, which the IP does not meet at any corner (Architecture, Supply). The sign-off run leaves out 0.1 and 0.3 MHz, which make ripple-low measures outside it. Run at the five corners, that gave less than at 1 MHz except at fs_cold, where 0.3 MHz gave 416 ps (Architecture, Supply). The supply gain from a dc step is the tuning bench's, with vctrl held.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply gain, dc step (MHz/V)
     - Supply gain at 1 MHz (MHz/V)
     - Oscillator on its rail (MHz/V)
     - Periodic jitter, worst (ps pk-pk)
     - Worst at (MHz)
     - Ripple for 20 ps (mV pk-pk)
   * - tt
     - 89
     - 90
     - 46
     - 277
     - 1
     - 1.4
   * - ss_hot
     - 41
     - 69
     - 19
     - 216
     - 1
     - 1.9
   * - ff_cold
     - 75
     - 53
     - 16
     - 164
     - 1
     - 2.4
   * - fs_cold
     - 114
     - 131
     - 66
     - 395
     - 1
     - 1.0
   * - sf_hot
     - 35
     - 32
     - -6
     - 99
     - 1
     - 4.0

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
   * - lowest frequency reached, band 0, at the bottom of the control window that the band search and the integral pump reach at the corner (transistors, oscillator bench)
     - at most 300
     - 243.5
     - MHz
     - ff_cold
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - highest frequency reached, band 3, at the top of the control window that the band search and the integral pump reach at the corner (transistors, oscillator bench)
     - at least 600
     - 725.8
     - MHz
     - ss_hot
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - least overlap between adjacent bands (transistors, oscillator bench)
     - at least 5
     - 10.1
     - %
     - fs_cold
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - reference spur at 600 MHz (detector and pump bench)
     - at most -35
     - -40.46
     - dBc
     - fs_cold sample 9
     - pump bench, transistors, schematic with pll_oscillator extracted
   * - static phase error, magnitude, before trim, with mismatch (detector and pump bench)
     - at most 200
     - 95.14
     - ps
     - fs_cold sample 10
     - pump bench, transistors, schematic with pll_oscillator extracted
   * - output duty cycle at 600 MHz with mismatch (buffer bench)
     - 45 to 55
     - 48.3
     - %
     - fs_cold sample 2
     - duty bench, transistors, schematic with pll_oscillator extracted
   * - least closed-loop bandwidth over every ratio and band (model)
     - at least 1
     - 1.784
     - MHz
     - fs_cold
     - model bench, model
   * - greatest closed-loop bandwidth over every ratio and band (model)
     - at most 3
     - 2.645
     - MHz
     - sf_hot
     - model bench, model
   * - least phase margin over every ratio and band (model)
     - at least 55
     - 60.22
     - deg
     - sf_hot
     - model bench, model
   * - integrated jitter 10 kHz to 15 MHz at 600 MHz, estimated from .noise and the ISF (model)
     - at most 15
     - 12.38
     - ps
     - ss_hot
     - model bench, model
   * - cold lock including band search (model)
     - at most 40
     - 14.88
     - us
     - ss_hot
     - model bench, model
   * - relock to within 1 % of frequency after 50 us of standby (model)
     - at most 1
     - 0.24
     - us
     - tt
     - model bench, model
   * - relock within 0.5 us after 50 us of standby (model, stretch)
     - at most 0.5
     - 0.24
     - us
     - tt
     - model bench, model
   * - peak-to-peak phase error over the last 10 reference cycles, typical corner (transistors)
     - at most 50
     - 17.96
     - ps
     - tt
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - output frequency error over the last 10 reference cycles, typical corner (transistors)
     - at most 500
     - 79.73
     - ppm
     - tt
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - peak-to-peak phase error over the last 10 reference cycles (transistors)
     - at most 50
     - 32.72
     - ps
     - ss_hot
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - output frequency error over the last 10 reference cycles (transistors)
     - at most 500
     - 156.6
     - ppm
     - ss_hot
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - mean phase error over the last 10 reference cycles, magnitude, after the 2 ns step from a preset 1 % off in frequency (transistors)
     - at most 200
     - 83.28
     - ps
     - ss_hot
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - supply power in lock at 600 MHz, typical corner (transistors)
     - at most 20
     - 13.86
     - mW
     - tt
     - loop bench, transistors, schematic with pll_oscillator extracted
   * - model against transistors on the response to a phase step
     - at most 20
     - 24.84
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
     - 28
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
     - 0.2778
     - ns
     - tt
     - flow bench, routed logic
   * - worst hold slack, slow and fast corners, 5 % derate (stock OpenROAD flow)
     - at least 0
     - 0.1124
     - ns
     - tt
     - flow bench, routed logic
   * - routing and DRC violations after detailed routing (stock OpenROAD flow)
     - at most 0
     - 0
     - -
     - tt
     - flow bench, routed logic
   * - least pulse ratio of the proportional pump over its design value alpha, every code and window point (transistors, oscillator's own input mirror)
     - at least 0.64
     - 0.9621
     - -
     - ff_cold
     - proportional_pump bench, transistors, schematic with pll_oscillator extracted
   * - greatest pulse ratio of the proportional pump over its design value alpha, every code and window point (transistors, oscillator's own input mirror)
     - at most 1.1
     - 1.065
     - -
     - ss_hot
     - proportional_pump bench, transistors, schematic with pll_oscillator extracted
   * - integral pump, up to down current mismatch against their mean, worst over every icode at both ends of the control window at the measured preset taps, nominal devices (integral pump bench)
     - at most 5
     - 2.757
     - %
     - ff_cold
     - integral_pump bench, transistors, schematic
   * - highest frequency reached, band 3, slow corner at -40 C (transistors, oscillator bench)
     - at least 600
     - 657.7
     - MHz
     - ss_hot temp=-40
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - lowest frequency reached, band 0, fast corner at 125 C and at both supplies (transistors, oscillator bench)
     - at most 300
     - 201.8
     - MHz
     - ff_cold temp=125 vdd=1.89
     - tuning bench, transistors, schematic with pll_oscillator extracted
   * - least overlap between adjacent bands at both crossings (transistors, oscillator bench)
     - at least 5
     - 9.23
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
     - -46.75
     - dBc
     - ff_cold
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - static phase error, magnitude, worst over the five ratios (detector and pump bench at each ratio)
     - at most 200
     - 24.4
     - ps
     - tt
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - least output duty cycle over the five ratios (closed loop on transistors in lock)
     - at least 45
     - 50.01
     - %
     - ss_hot
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - greatest output duty cycle over the five ratios (closed loop on transistors in lock)
     - at most 55
     - 50.95
     - %
     - ff_cold
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - supply power in lock, worst over the five ratios, typical corner (closed loop on transistors)
     - at most 20
     - 18.83
     - mW
     - tt
     - ratios bench, transistors, schematic with pll_oscillator extracted
   * - periodic jitter at 600 MHz under the stated ripple, worst over the ripple frequencies from 1 to 50 MHz (model from transistor supply transfers at the lock point)
     - at most 20
     - 395.2
     - ps
     - fs_cold
     - model bench, model
   * - model's periodic jitter against the closed loop on transistors for the same run, sine at the worst ripple frequency, typical corner
     - at most 25
     - 10.91
     - %
     - tt
     - ripple_loop bench, transistors, schematic with pll_oscillator extracted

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
     - 0.278
   * - worst hold slack
     - ns
     - 0.112
   * - routing and DRC violations
     - -
     - 0
   * - gate-level cases run
     - -
     - 28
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

.. figure:: supply_ripple.png

   Periodic jitter at 600 MHz against the frequency of a 20 mV peak-to-peak ripple on vdd at each corner (model bench, model from transistor supply transfers).

.. figure:: layout_oscillator.png

   Layout of pll_oscillator, drawn by layout/pll_oscillator.tcl (make layout-plot).

.. figure:: flow_routed.png

   The logic after routing, the flow's own picture (make flow-plot) from the run that the Logic flow document names. The flow figures above are from the sign-off run.
