Logic flow
==========

pll_control (rtl/) is taken to a routed sky130hd block by the kit's stock
OpenROAD-flow-scripts. ``make flow`` runs flow/run_flow.sh, which empties
build/flow/ and calls the flow's own Makefile with flow/config.mk for the
targets finish and drc. The flow then times the routed design again at each
corner with a 5 % derate. ``signoff sim signoff/pll.toml flow`` runs the
same script through benches/flow_bench.py, which adds the gate-level run.

.. image:: flow_routed.png

The picture is the flow's own view of the routed block, reduced by ``make
flow-plot``.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value and reason
   * - SYNTH_HDL_FRONTEND
     - slang, because the flow's default Verilog parser rejects the package
       import in the module headers. rtl/ is read as it stands.
   * - CORNERS
     - slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C), the kit's
       nearest views outside the supply's 5 % and the temperature range.
       Placement and routing repair both at once.
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1 and flow/post_cts.tcl. Once the tree is built the SDC is read
       again, so that the port delays count from the registers' mean clock
       arrival, and only then is timing repaired.
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 35 % and 0.55
   * - OR_SEED
     - 7, the flow's only seed

Constraints
-----------

flow/pll_control.sdc holds one clock, ref_clk, at 26.667 ns (37.5 MHz),
with 0.2 ns of setup and 0.05 ns of hold uncertainty. Every input is driven
by a buf_4 and every output carries 10 fF. Port delays count from the
register nearest the tree's mean arrival (the sign-off's at_mean_arrival).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Ports
     - Delay (ns)
     - Source
   * - reg_write, reg_address, reg_write_data
     - input 0.5 to 9.0
     - The host's bus registers on ref_clk, with a third of the period for
       their clock to output and the wire.
   * - reg_read_data, locked, lost_lock, calibration_failure,
       refused_write, state
     - output 0 to 9.0
     - The host samples them on the next ref_clk edge.
   * - fast_settle, osc_enable, preset, band, ratio, alpha, icode
     - output 0 to 4.0
     - pll_core takes its codes through wire and buffering before the
       next reference edge.
   * - div_reset, hold_n, pump_enable
     - max 3.0 from ref_clk, output 0
     - The release codes. div_reset's fall places the first divided edge
       and the pumps' start the first comparison, one for one, so their
       delay from the reference edge at ref_clk is bounded, the clock
       tree's latency included. 3 ns stays inside the 4 ns release error
       that the relock estimate allows.
   * - gray
     - max 2.0 to the first stage, no hold
     - The divided clock's Gray count, asynchronous to ref_clk. The bound
       keeps the skew between the three bits far inside a divided cycle.
   * - rst_n
     - max 2.0 to the reset synchroniser, no removal
     - The host's reset, asserted at once and released through the two
       synchroniser stages.

The two crossings are bounded with ``set_max_delay -ignore_clock_latency``
and ``set_false_path -hold``, and their zero input delay has no reference
pin, so the bound measures only the wire and buffers. The release codes
take ``set_max_delay -from [get_clocks ref_clk]`` without that option, so
the bound starts at the reference edge at the port and counts the tree.
OpenSTA takes no clock latency at the far end of a max_delay path and
subtracts the output delay there, which is why their maximum output delay
is zero. Their minimum output delay keeps the reference register's mean
arrival, as for the other codes. No other exception is set.

Timing after routing
--------------------

The flow's final report is not derated, so flow/derated_timing.tcl times
6_final.odb in its own openroad session for each corner, with one corner's
Liberty loaded. It reads the flow's own OpenRCX extraction (6_final.spef,
one set of RC rules for both corners), sets ``set_timing_derate`` of 0.95
early and 1.05 late on cells and nets, and reads the SDC with the tree
counted as built. The SPEF is read again after the SDC, because a later
set_load would otherwise be timed without the annotated parasitics. The
slack reported covers setup, hold, recovery, removal and the three bounds.
The same session prints each release code's delay, the latest data arrival
over its max_delay paths. Such an arrival counts from the edge that
launched it, so the pumps' rise is timed from the falling edge. A path to
one of the three ports outside its bound stops the script.

Results
-------

Run ``signoff sim signoff/pll.toml flow`` at commit 064b29d on 2 cores
(NUM_CORES = 2), in build/signoff/pll.sim.flow/spec. The flow took 3.1
minutes of wall time and the whole bench 3.6 (4.6 CPU-minutes). At 3a68599,
before the release bound, the same bench took 4.9 minutes of wall time and
6.1 CPU-minutes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Path
   * - setup slack, slow
     - 0.305 ns
     - div_reset against its 3 ns release bound
   * - setup slack, fast
     - 1.809 ns
     - gray[0] to the first synchroniser stage, against the 2 ns bound
   * - hold slack, slow
     - 0.272 ns
     - removal of the synchronised reset at registers.read_data[4]
   * - hold slack, fast
     - 0.097 ns
     - the same
   * - release delay, slow
     - 2.495 ns
     - div_reset (hold_n 2.479, pump_enable 2.480)
   * - release delay, fast
     - 0.867 ns
     - pump_enable (div_reset 0.855, hold_n 0.867)
   * - detailed route violations
     - 0
     - 319 after the first pass, 0 after the fourth
   * - KLayout DRC markers
     - 0
     - the flow's sky130hd deck
   * - antenna, slew, capacitance and fanout violations
     - 0 each
     - the antenna check after detailed routing, and the final report
   * - cells
     - 804
     - 144 flip-flops, fill and taps aside
   * - die
     - 22,596 um2
     - 9,125 um2 of cells

The release delays include the 5 % late derate. The loop model and the
standby exit deck take every code 2.495 ns after its edge, the slow
corner's release delay, in place of the 0.3 ns that they took before the
release was timed.

The rows flow_setup_slack, flow_hold_slack and flow_routing take the worst
of the two corners and the sum of the six violation counts (detailed route,
DRC, antenna, slew, capacitance and fanout). The flow bench fails when any
of these report lines is missing or does not parse, and when a release
delay is not within half a reference period.

Gate-level run
--------------

The routed netlist (6_final.v, written by the flow without power pins and
without fill, tap and decap cells) runs in Icarus on the kit's functional
cell models (primitives.v and sky130_fd_sc_hd.v with FUNCTIONAL and
UNIT_DELAY of 1 ns) through every case of the logic bench and the reset
test. model/rtl_loop.py builds it in place of rtl/, and the harness reads
the outputs 2 ns after each edge so that the flip-flops' unit delay has
passed. Every case uses the top-level ports alone, so none is left out. In
the run above 27 of the 28 cases passed and no output bit was unknown after
reset (gate_unknown_outputs 0). The one failure (gate_failures 1) is
cold_lock_n16_fs_cold, whose parameter set tests/cases/corner_fs_cold.json
did not exist at that commit, and gray_change_in_aperture failed as its
listed miss (gate_listed_misses 1). The rows gate_logic and gate_reset hold
these figures. A case that does not run is printed and counted as a
failure.
