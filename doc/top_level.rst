Top level
=========

The IP is pll_top. It contains the control logic (pll_control, clocked by
the reference) and the analog macro (pll_core), connected by the codes
fast_settle, osc_enable, pump_enable, hold_n, preset, band, ratio, alpha,
icode and div_reset and by the Gray count gray[2:0]. Its pins are those of
the datasheet's pin table.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Contents
   * - SystemVerilog
     - rtl/pll_top.sv
     - pll_control and an instance of pll_core
   * - macro port view
     - rtl/pll_core.sv
     - pll_core's ports only, a blackbox for synthesis
   * - SPICE
     - spice/pll_top.spice
     - pll_core, the logic in d_cosim, the bridges and a driver on each code
   * - co-simulation shell
     - benches/top_level_cosim.sv
     - pll_control with one input and one output vector, and the routed delays

The flow synthesises pll_control alone. ``make lint-top`` reads pll_top
with Verilator (-Wall) and with Yosys (read_slang), both clean at the
commit that added them.

In SPICE the logic runs as compiled Verilog in ngspice's d_cosim under
Icarus. The routed netlist's cells at transistor level would be far larger
than pll_core. Inputs pass adc bridges that switch at half the supply, the
threshold of the kit's cell libraries. Codes leave through dac bridges
(100 ps edges), 200 ohm and an inverter each, sized as the standby exit
deck's drivers. The shell delays each code by the routed release delay at
the flow's slow corner with the 5 % derate, clock tree included (flow
bench, clean-clone CI run at 6d4aac8), less the 52 ps that the bridges add:

.. list-table::
   :header-rows: 1

   * - Code
     - Release delay (ns)
   * - div_reset
     - 2.522
   * - hold_n
     - 2.507
   * - pump_enable
     - 2.503
   * - every other code
     - 2.522 (the worst)

The standby exit deck still cites 2.495 ns, the worst figure of the flow
bench at 064b29d.

Top level bench
---------------

The bench (benches/top_level_bench.py, bench top_level of signoff/pll.toml,
tt only) runs pll_top with every leaf as transistors and pll_oscillator
from its layout extraction, as the loop bench takes them.

1. The tuning_curve deck and the loop bench's tuning runs give the band
   that the search keeps at N = 16 and the locked vctrl, as in the loop
   bench.
2. The logic is compiled with LOCKED_START. After the reset release at
   1 ns the shell sets it by hierarchical assignment to the last wake
   cycle of a wake from lock in that band (lock_resume set, no search
   needed, oscillator enabled). The counter release and the pumps then
   follow on the same edges as after standby. Set to LOCKED itself, the
   lock detector would be enabled one cycle before the first divided edge
   reaches it and report a slip, so the state register reads ACQUIRE (5)
   until the lock flag rises 128 cycles later. The analog starts at the
   locked vctrl.
3. The reference starts four cycles after the oscillator is enabled. A
   write of CONTROL = 0x03 taken on reference edge 10 enters standby, and
   a write of 0x02 taken 1875 cycles (50 us) later leaves it. The run ends
   24 cycles after the wake write.
4. The bench prints the delays from the launching reference edge to the
   fall of div_reset and to the rise of pump_enable at pll_core, the first
   comparison (divided less reference edge at the first of each after
   pump_enable rises) and relock_us.

relock_us is the model's relock: the time from the edge that takes the wake
write to the start of the first reference cycle from which the mean clk_out
frequency of every cycle stays within 1 % of 600 MHz. The model's relock
comes from the corner's own parameter set, with the standby exit deck,
through the model bench's function (rtl_loop.lock_times at ratio code 4),
and the bench prints the difference in percent of the model's figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - top_level_relock
     - relock_us
     - 1 us
   * - top_level_relock_agreement
     - relock_agreement_pct
     - 25 %

The deck uses trapezoidal integration with KLU and reltol = 1e-4, steps set
by the truncation error and no maximum step, so that standby, with the
oscillator off, takes long steps. ``--max-step-ps`` caps the step for a
comparison and ``--stop-ns`` ends a run early to time a slice.

``make top-cold-lock`` runs the same top level from reset with the band
search, 1500 reference cycles (40 us), and prints cold_lock_us from the
reset release to the lock flag. It needs the netlists of a top_level run
at tt.

Results
-------

No figure has been obtained. With the shipped co-simulation shell
(benches/top_level_cosim.sv) the deck stalls at its start. The shell
declares one 33-bit output port (digital_out[32:0]), which is wider than
the 32-bit word in which ngspice's Icarus shim carries a port (note The
top-level deck stalls at its start). Neither the bench nor the cold lock has run to the end, and
its rows stay on the pending list until a deck runs.
