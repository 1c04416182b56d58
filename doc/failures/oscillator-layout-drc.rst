Oscillator layout: first DRC findings and the generator's gate contacts
=======================================================================

The first build of ``layout/pll_oscillator.tcl`` with the mirror, pair,
loads and timing capacitor, checked with Magic's full rules in the same
batch run, gave four kinds of error.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Error
     - Cause
     - Fix
   * - metal1 and metal2 overlap of via1 under 0.03 um in one direction
       (2,520 and 56 places)
     - A 0.26 um via1 sat on the generator's 0.23 um source and drain
       columns, and the vdd strap of the loads ended at the centre of its
       last via.
     - Every via1 gets its own metal1 pad 0.32 um tall and metal2 pad
       0.32 um wide, and the straps run 0.25 um past their last via.
   * - metal1 spacing under 0.14 um (16 places)
     - The gate strip of each pair unit stood 0.13 um from the pad of the
       via on the next source column.
     - The strip moved out to 0.175 um.
   * - n-diffusion more than 15 um from a p-tap (LU.2, 88 places)
     - The mirror array, 69 um wide, had taps only in its ring.
     - A tap stripe runs between every two rows of the mirror, joined to
       the ring.
   * - licon and mcon spacing (70 places)
     - The contacts of those tap stripes ran into the ring's own contact
       line.
     - The stripe contacts stop 0.35 um short of the ring.

After these the script's own check and ``signoff run
signoff/oscillator.toml`` both reported no DRC error.

One hazard was found before it could fail. The kit's MOSFET generator puts
the poly contacts of fingers at minimum pitch alternately at the top and
the bottom of the device, so with ``botc 0`` every second finger of a
0.15 um device is left with no gate contact at all. Every unit at minimum
length is therefore drawn with both rows of gate contacts, and a metal1
strap in the shape of a C joins both rows beside the diffusion. The 2 um
mirror fingers each have their own top contact, so the mirror units are
drawn with ``botc 0``.
