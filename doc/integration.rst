Integration
===========

The IP is pll_top: the control logic pll_control, synthesised from SystemVerilog and clocked by the reference, and the analog macro pll_core, which contains the oscillator, its bias, the pumps, the detector and the dividers. Its pins are those of the datasheet's pin table. The register interface is synchronous to ref_clk, and clk_out is the only output that is not.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Use
   * - SystemVerilog top level
     - rtl/pll_top.sv, with rtl/pll_core.sv as the analog macro's port view and the other rtl/ files for pll_control
     - synthesis of the logic and simulation with the macro as a black box
   * - SPICE top level
     - spice/pll_top.spice, over spice/pll_core.spice and the block netlists in spice/
     - transistor runs of the whole IP. With the shipped co-simulation shell the deck stalls at its start (Top level, Results).
   * - behavioural model
     - views/pll_top_behavioural.sv
     - SoC simulation, not synthesisable
   * - LEF abstract of the oscillator
     - build/layout/pll_oscillator.lef, written by ``make layout``
     - placement and routing around the drawn oscillator
   * - constraint file
     - views/pll_top.sdc
     - static timing of pll_top in the SoC

The LEF is generated with the GDS and is not kept in the repository. The flow's own constraint file (flow/pll_control.sdc) times pll_control alone and is not a view of the IP. Its reference clock is the same as in views/pll_top.sdc, which a test checks.

Oscillator abstract
-------------------

pll_oscillator is a CLASS BLOCK macro of 143.2 by 135.75 um (make layout and the oscillator's sign-off run at b124dc9, whose lef check passed). Each pin carries the whole of its net's drawn metal, and every other shape on li1 to met4 is covered by an obstruction. met5 is left open, so a route can pass over the timing and band capacitors. Signals with fast edges should be kept off met5 there, because the capacitors' top plates are on met4 directly below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Layers
   * - iin
     - input
     - analog
     - li1, met1 to met3
   * - band1, band0
     - input
     - signal
     - li1, met1, met2
   * - enable
     - input
     - signal
     - li1, met1 to met3
   * - outp, outn
     - output
     - analog
     - li1, met1 to met3
   * - vdd
     - inout
     - power
     - nwell, li1, met1, met2
   * - vss
     - inout
     - ground
     - li1, met1 to met3

The pins are written in the order of the schematic's subcircuit line, which the sign-off LVS compares.

Constraints
-----------

views/pll_top.sdc names pll_core by its cell (ref_name pll_core), so it does not depend on the instance's name. The reference is taken as in the benches, with a 0.5 ns edge (10 to 90 %) from 50 ohm. The file gives it as 0.375 ns because the kit's libraries measure slew from 20 to 80 %.

.. list-table::
   :header-rows: 1

   * - Clock
     - Defined at
     - Period
     - Notes
   * - ref_clk
     - port ref_clk
     - 26.667 ns (37.5 MHz)
     - uncertainty 0.2 ns for setup and 0.05 ns for hold, as in the logic's flow
   * - clk_out
     - pll_core pin clk_out
     - 1.667 ns (16 times ref_clk)
     - generated from ref_clk at N = 16, the fastest ratio, and asynchronous to ref_clk

The loop locks frequency, but the phase of clk_out to ref_clk follows the detector's static error and the buffer's delay, which no timing arc carries. Paths between the two clocks are therefore not timed, and logic that crosses between them needs its own synchroniser.

.. list-table::
   :header-rows: 1

   * - Pins
     - Constraint
     - Value
   * - reg_write, reg_address, reg_write_data
     - input delay to ref_clk
     - a third of the period (8.889 ns) maximum, 0.5 ns minimum, driven by sky130_fd_sc_hd__buf_4
   * - reg_read_data, locked, lost_lock, calibration_failure, refused_write, state
     - output delay to ref_clk
     - a third of the period maximum, 0 minimum, 10 fF load
   * - rst_n
     - maximum delay to the reset synchroniser
     - 2 ns, clock latency ignored, no removal or hold check
   * - clk_out
     - load
     - 50 fF, the clk_out line of the benches
   * - pll_core inputs (codes)
     - output delay to ref_clk
     - 4 ns maximum, 0 minimum
   * - div_reset, hold_n, pump_enable at pll_core
     - maximum delay from ref_clk
     - 3 ns, clock latency included
   * - gray at pll_core
     - maximum delay to the synchroniser
     - 2 ns, clock latency ignored, no hold check

rst_n is asserted asynchronously and released through the logic's two-stage synchroniser, so only its wire to the first stage is bounded. The bounds on the codes, the release signals and the Gray count repeat those of the logic's flow, so that the IP's timing holds wherever pll_control is placed. The logic's own flow constrains its host ports with 9.0 ns, slightly tighter than a third of the period.

The test tests/test_views_sdc.py reads the file into OpenSTA over a Yosys netlist of the top level and fails on any warning or unmatched object. It reads rtl/pll_top.sv and takes pll_core's pin directions from tests/cases/views_pll_core.lib, which has no timing arcs. On the top level this read is a listed miss: that file names the reference pin ref_clk and has no supply pins, while rtl/pll_core.sv has ref, vdd and vss. The only report that the test accepts is that clk_out, a clock, has no output delay. No Liberty model of pll_core is shipped, so an SoC's timing of pll_top needs such a model for the macro's pins.
