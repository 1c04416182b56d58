Tuning range missed at the temperature crossings
================================================

The tuning bench (bias, transconductor, oscillator, buffer and prescaler,
every band at vctrl = 0.5 and 1.2 V) meets its rows at the three corners
but misses them at the two crossings. Each row of the table is one run of
``signoff sim`` with the scratch configuration, bench tuning, at the corner
named, the crossings with ``--at temp=-40`` on ss_hot and ``--at temp=125``
on ff_cold. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - iin at 0.5 / 1.2 V (mA)
     - f_low_mhz (max 300)
     - f_high_mhz (min 600)
     - overlap_pct (min 5)
   * - tt
     - 0.453 / 0.820
     - 176.4
     - 849.8
     - 14.7
   * - ss_hot
     - 0.423 / 0.721
     - 169.1
     - 755.3
     - 8.0
   * - ff_cold
     - 0.498 / 0.947
     - 222.4
     - 1114.9
     - 20.3
   * - ss_hot at -40 C
     - 0.387 / 0.694
     - 112.5
     - 554.6 (fails)
     - 14.2
   * - ff_cold at 125 C
     - 0.575 / 0.990
     - 352.1 (fails)
     - 1473.8
     - 8.6

Cause: the oscillator frequency rises with temperature, and so does the
transconductor current. The capacitor swing is set by the turn-on gate
voltage of the lvt pair, whose threshold falls with temperature. On an
ideal 0.6 mA input at tt, band 3 runs at 582, 652 and 764 MHz at -40, 27
and 125 C, and band 0 at 205, 228 and 275 MHz, so about +31 % over the
range. At the two standard corners the process and temperature shifts
partly cancel, while at the crossings they add. Together with the window
shift of the transconductor, band 0 at 0.5 V runs 3.1 times faster at ff
and 125 C than at ss and -40 C. Four bands of a two-bit bank with 5 %
overlap cannot cover that spread, because ss_hot already has only 8 %
overlap with the bank widened to a band 0 to band 3 capacitance ratio of
about 2.9.

Attempts that did not help: the pair width from 70 to 140 um leaves the
spread between the crossings unchanged. Resistors from the source nodes to
vdd raised the frequency and lowered Kinc/Kavg, and to vss they changed
neither by much. A regular-threshold
input diode feeding lvt sinks cancels most of the temperature coefficient,
but its ratio falls with current, which lowers Kinc/Kavg by about 0.3.

Not fixed in the oscillator. On an ideal input current of 0.45 and 0.81 mA
at every corner (scratch deck of the oscillator alone), band 0 starts at
280 MHz at ff and 125 C and band 3 reaches 632 MHz at ss and -40 C, so the
rows hold if the window stays there at both crossings. A window that falls
with temperature by about 0.2 %/K would also cancel most of the
oscillator's own coefficient. A third band bit would be the other way out,
at the cost of a port.

The fix went into pll_bias, whose fixed current now falls with temperature
(Frequency window missed at the temperature crossings), and the crossing
rows hold (Block bench records, Oscillator tuning).
