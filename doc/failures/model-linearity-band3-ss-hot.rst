Kinc/Kavg under 0.85 in band 3 at ss_hot
========================================

The architecture keeps Kinc/Kavg within 0.85 to 1.15 over every band's
window, because the loop's crossover follows alpha Kinc/Kavg. The tuning
table of band 3 at ss_hot (bench model, ``signoff sim signoff/pll.toml model
--corner ss_hot``, schematic) first gave 0.836 at the bottom of the window
and 0.863 at the top. At the operating points that serve a ratio there, it
was 0.842 (N = 12), 0.849 (N = 14) and 0.857 (N = 16).

Cause: the oscillator's frequency bends at low input current, and band 3
bends most at every corner. At ss_hot the window's bottom current is also
the lowest (0.33 mA). What inside the oscillator sets the bend was not
analysed here.

Stays. The sampled loop uses the measured incremental gain, so the low
ratio shows up directly in the bandwidth and the phase margin, both of which
hold their rows. The later run of the model bench by ``make corner-cases``
(``signoff sim signoff/pll.toml model --corner tt,ss_hot,ff_cold``, model
with schematic parameters, register defaults of Lock flag before the loop
had settled at N = 10) printed the range over each band's window:

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - 0.933 to 0.982
     - 0.874 to 0.973
     - 0.776 to 1.003
   * - 1
     - 0.939 to 0.960
     - 0.876 to 0.962
     - 0.895 to 0.986
   * - 2
     - 0.885 to 0.928
     - 0.855 to 0.903
     - 0.901 to 0.930
   * - 3
     - 0.807 to 0.897
     - 0.787 to 0.829
     - 0.827 to 0.903

Band 3 misses 0.85 at the bottom of its window at every corner, and band 0
at ff_cold. The alpha rule (alpha Kinc/Kavg at most 0.30 in the band that
the search keeps) still allows 5/16 at N = 16.
