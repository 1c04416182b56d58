Band 3 top lost to the longer sinks
===================================

Moving the input mirror to l = 2 doubled the sink width to w = 360 and with
it the drain junction on each source node, and the longer sinks need more
headroom at the bottom of the ramp. The tuning bench still met every row,
but the top of band 3 at ss and -40 C fell from 714.2 to 660.4 MHz. That
left 10 % over the 600 MHz row, which is all the plan reserves for the
slow-down after extraction.

Fix: the fixed band-3 capacitors XCF1 and XCF2 are 15 um square instead of
15.7 um, with their bottom-plate loads cut to 5.3 fF to match. All bands
move up, band 3 the most, and the slow cold top is back to 705.4 MHz.

Each column below is ``signoff sim signoff/pll.toml tuning --corner X`` on
the schematic. The crossings are the rows that the bench runs at -40 C and
125 C for each corner. Before is the l = 1 mirror with its load-gate branch
at iin, after is the l = 2 mirror with the branch at 3 iin, and trimmed
adds the smaller capacitors.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Before
     - After
     - Trimmed
   * - range_low at tt, ss_hot, ff_cold (at most 300 MHz)
     - 173.6, 137.0, 247.6
     - 171.1, 136.3, 243.8
     - 175.4, 139.8, 250.3
   * - range_high at tt, ss_hot, ff_cold (at least 600 MHz)
     - 950.9, 767.6, 1312.5
     - 903.9, 742.6, 1250.6
     - 969.6, 797.1, 1340.8
   * - band_overlap at tt, ss_hot, ff_cold (at least 5 %)
     - 31.4, 34.0, 29.6
     - 31.0, 33.1, 29.8
     - 27.6, 29.5, 26.9
   * - range_high_cold, ss_hot at -40 C (at least 600 MHz)
     - 714.2
     - 660.4
     - 705.4
   * - range_low_hot, ff_cold at 125 C, 1.71 and 1.89 V (at most 300 MHz)
     - 226.8, 227.2
     - 224.7, 225.1
     - 230.3, 230.7
   * - band_overlap_crossings, least of ss_hot and ff_cold (at least 5 %)
     - 14.5
     - 15.5
     - 12.6

The least overlap is between bands 2 and 3 at ss and -40 C, because band 3
moves up more than band 2.
