Frequency window missed at the temperature crossings
====================================================

With the previous bias and transconductor the tuning bench met its rows at
tt, ss_hot and ff_cold, but band 3 reached only 554.6 MHz at ss and -40 C
and band 0 started at 352.1 MHz at ff and 125 C. The cause is given in the
note Tuning range missed at the temperature crossings. On a fixed input
current the oscillator runs about 31 % faster at 125 C than at -40 C, and
faster at ff than at ss, while the previous fixed current was flat over
temperature and the transconductor current rose with it.

First attempt
-------------

iref_osc was taken from the complementary share alone, which falls by
about 0.3 %/K and is nearly the same at ss and ff. The transconductor was
left as it was. A scratch copy of the tuning bench, run by hand with the
sign-off header and start-up file (it reproduces the ``signoff sim``
figures of the previous blocks exactly), gave at ss and -40 C a band 3 top
of 605.9 MHz and an overlap of 6.3 %, and at ff and 125 C a band 0 bottom
of 248.1 MHz.

Cause: the degenerated stage gives 0.32 mA at vctrl = 1.2 V at ss and
-40 C against 0.41 mA at tt, because the lvt threshold and the resistor
are both high there. With the fixed current raised at the same corner, the
window ratio fell to 1.66, which leaves too little current at the top and
too little overlap between bands.

Second attempt
--------------

The transconductance was raised by about 1.4, with the degeneration
shortened from 21.5 to 14.6 um and the mirror widened in step. The same
hand runs gave 672.3 MHz at ss and -40 C and 255.5 MHz at ff and 125 C,
with 23.6 % overlap. This meets the rows, but band 3 at ss and -40 C then
has only 5 % over 640 MHz, and the low end at ff_cold (228.1 MHz) has much
more room than the high end.

Fix
---

A constant-gm share of about a tenth is subtracted from the complementary
sink. The constant-gm current is about 45 % higher at ff than at ss at the
same temperature, so the subtraction lowers iref_osc at ff and raises its
ss to ff ratio, which the complementary share alone cannot do. The
transconductance stays near 0.7 mS at tt. After the changes in the notes
Noise of the fixed current at 125 C and Headroom lost to the longer
mirrors, the tuning bench gives the figures below. Each row is one run of
``signoff sim`` with the scratch configuration, bench tuning, at the
corner named, the crossings with ``--at temp=-40`` on ss_hot and
``--at temp=125`` on ff_cold. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - iin at 0.5 / 1.2 V (mA)
     - f_low_mhz (max 300)
     - f_high_mhz (min 600)
     - overlap_pct (min 5)
   * - tt
     - 0.446 / 0.932
     - 173.6
     - 950.9
     - 31.4
   * - ss_hot
     - 0.335 / 0.735
     - 137.0
     - 767.6
     - 34.0
   * - ff_cold
     - 0.556 / 1.142
     - 247.6
     - 1312.5
     - 29.6
   * - ss_hot at -40 C
     - 0.514 / 0.931
     - 148.5
     - 714.2
     - 14.5
   * - ff_cold at 125 C
     - 0.343 / 0.890
     - 227.2
     - 1351.3
     - 50.1

The highest band 0 bottom (ff_cold, 247.6 MHz) and the lowest band 3 top
(ss_hot at -40 C, 714.2 MHz) both sit about 12 % inside 280 and 640 MHz.
Extraction will slow the oscillator, which moves margin from the top of
the range to the bottom. The window can then be raised by widening mnoc,
which shifts both ends by the same fraction.

Each band now spans more than ±28 % about its centre. At tt the window
runs from 0.446 to 0.932 mA, and at ff and 125 C the ratio of its ends is
2.6. The gain of the transconductor over the window and the band overlap
at each corner must therefore be taken from the benches.
