Oscillator layout
=================

pll_oscillator is the one block of the PLL that is drawn. It is built by
``make layout``, which runs layout/pll_oscillator.tcl in Magic in batch and
writes build/layout/pll_oscillator.gds. The script places the kit's device
generators (the sky130:: procedures of the kit's Magic set-up) and draws
every wire by hand. doc/layout_oscillator.png is made from that GDS by
``make layout-plot`` (layout/plot_layout.py in KLayout).

.. image:: layout_oscillator.png

Floorplan
---------

The block is 19,439 um2 (the area that ``signoff run
signoff/oscillator.toml`` reports) and is mirror-symmetric about its
vertical axis, with sp on the left and sn on the right.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Drawing
   * - Input mirror
     - 60 units of two 10/2 um fingers in six rows of ten, with a dummy
       unit at each row end (gate, source and drain on vss). Every row is
       the reverse of the row opposite it, so the diode, both sinks and
       the load bias branch share the array's centroid, and the sinks are
       interleaved unit by unit. A p-tap ring surrounds the array and a tap
       stripe runs between every two rows.
   * - Cross-coupled pair
     - Four units of five 10/0.15 um lvt fingers in the order A B B A, so
       the pair is common-centroid. Each unit's gate is strapped at both
       ends and taken to the other side's drain strap, so the cross
       coupling is made inside the row. A p-tap ring of its own surrounds
       the pair.
   * - Active loads
     - Fifteen units of four 4/0.15 um fingers in the order
       1 2 1 2 1 2 0 0 0 2 1 2 1 2 1 (1 the outp load, 2 the outn load,
       0 the bias diode), inside an n-tap ring with the standby pull-ups
       and the pmos of the enable inverter at its ends.
   * - Timing capacitor
     - The two 15 um MIM units on either side of the pair, mirrored, so
       that each source node carries one bottom plate.
   * - Band capacitors
     - One column a side: the two bit 1 units (29.1 um) below the bit 0
       unit (25.9 um), top plates joined on metal4 along the inner edge and
       tied to the timing capacitor's bottom-plate strip of the same node.
       The bottom plates (the arm nodes) run up the outer edge on metal4.
   * - Band switches and arm resistors
     - Both switches on the axis above the loads in one n-tap ring, each
       reached by its two arms from either side at the same height. The
       four res_high_po arm resistors stand beside them.

Metal1 stays inside the device units, metal2 carries the horizontal
straps within each row, metal3 the vertical lines between the rows, and
metal4 the capacitor plates and arms. The ports (iin at the bottom, outp,
outn, enable, band0 and band1 at the top, vdd and vss on the tap rings)
are labelled on metal in the top cell.

Extraction
----------

Sign-off extracts the GDS with Magic (capacitance only, the default
``parasitics = "c"``), matches it against spice/pll_oscillator.spice with
netgen, and simulates the extracted netlist in every bench of
signoff/pll.toml and signoff/oscillator.toml. The schematic therefore no
longer carries estimated wire loads on sp, sn, outp and outn, nor the MIM
bottom-plate capacitors: the extraction gives each bottom plate's metal3 to
the substrate, so no bottom plate is added by hand.

The core (mirror, pair, loads, standby devices and timing capacitor) was
drawn and extracted first, and the tuning bench was run on it with the band
capacitors, switches, arm resistors and their estimated bottom plates from
the schematic, before the bank was drawn. The table compares both with the
schematic at tt. Each figure is the tuning bench's band end at vctrl 0.5 V
(low) or 1.2 V (high). The schematic column is ``signoff sim
signoff/pll.toml tuning --corner tt,ss_hot,ff_cold`` at bec612e, the last
commit before the layout. The core column is the same bench on a scratch
copy whose pll_oscillator was the extracted core with the schematic's bank.
The drawn column is the tuning bench of the sign-off run of signoff/pll.toml
at 86b3016.

.. list-table:: Extracted to schematic frequency at tt
   :header-rows: 1

   * - Band end
     - Schematic (MHz)
     - Core drawn (MHz, ratio)
     - Whole block drawn (MHz, ratio)
   * - band 0 low
     - 175.40
     - 167.42 (0.955)
     - 162.89 (0.929)
   * - band 0 high
     - 355.81
     - 336.00 (0.944)
     - 327.80 (0.921)
   * - band 1 low
     - 215.61
     - 204.13 (0.947)
     - 198.61 (0.921)
   * - band 1 high
     - 435.69
     - 408.17 (0.937)
     - 397.97 (0.913)
   * - band 2 low
     - 331.87
     - 307.48 (0.927)
     - 300.27 (0.905)
   * - band 2 high
     - 653.83
     - 601.12 (0.919)
     - 587.61 (0.899)
   * - band 3 low
     - 512.35
     - 459.24 (0.896)
     - 449.67 (0.878)
   * - band 3 high
     - 969.60
     - 868.10 (0.895)
     - 849.95 (0.877)

The ratio falls with frequency because the drains' parasitics are fixed
while the timing capacitance falls from band 0 to band 3. The drawn
oscillator runs at 0.88 to 0.93 of its schematic, above the 0.45 to 0.8 that
an extracted ring oscillator typically keeps, because about 1 pF of MIM
capacitance dominates its source nodes.

At the corners
--------------

The drawing is unchanged since the figures above. The range at the skewed
corners was restored in pll_bias and the preset ladder (note Range lost at
the skewed corners), so the extracted-to-schematic ratios above still
describe this oscillator. Band 3 at the top of the control window, read
at the taps of the deck's own pll_bias, is:

.. list-table:: Band 3 at the top of the control window, drawn oscillator
   :header-rows: 1

   * - Corner
     - vpreset_high (V)
     - Band 3 top (MHz)
   * - tt
     - 1.264
     - 926.1
   * - ss_hot
     - 1.200
     - 725.8
   * - ff_cold
     - 1.327
     - 1280.9
   * - fs_cold
     - 1.200
     - 755.0
   * - sf_hot
     - 1.327
     - 1124.3
   * - ss, -40 C, 1.71 V
     - 1.200
     - 657.7

The five corners are the top_frequency row of ``signoff run -j 2
signoff/oscillator.toml`` at e0177d9, which gave SIGNOFF PASS: no DRC
error, an LVS match, the row met with 725.83 MHz at ss_hot as its least,
and the planted fault (a metal3 strip that shorts the band 0 switch's
arms) caught by LVS. The run took 9 min of wall time and 15 min of CPU on
two cores. The crossing is the tuning bench of signoff/pll.toml at the same
commit (Block bench records, Oscillator tuning), and it is the slowest
case of the range rows, 9.6 % over 600 MHz. Before the change, band 3
reached 603.2 MHz at fs_cold and 624.6 MHz at ss and -40 C.
