Supply rejection short of headroom
==================================

The periodic jitter under the stated ripple (20 mV peak-to-peak on vdd) is
277 ps at tt and 395 ps at fs_cold at 1 MHz with the oscillator and
transconductor on vdd, against 20 ps (clean-clone CI run at 6d4aac8, model
bench, Architecture, Supply). The loop allows about 6.6 MHz/V of supply
gain at 0.3 to 1 MHz, and the core gives 90 MHz/V there at tt, half of it
through the oscillator's own rail and half through its input current.

A regulator for the oscillator and transconductor was designed as a leaf
block and run in three forms. It kept vreg at a fixed fraction of a
filtered vdd and was built as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Design
   * - reference
     - 16 of 33 units of vdd from res_high_po, through 20 Mohm of
       res_xhigh_po into 3.5 pF (corner near 2.5 kHz), bypassed by a
       transmission gate on fast_settle
   * - feedback
     - half of vreg from two 200 kohm resistors, 0.8 pF MIM across each
   * - amplifier
     - one stage, nfet_01v8_lvt pair (40/0.5) on a 75 uA tail set by a
       resistor, PMOS mirror to vdd, so that the pass gate follows vdd
   * - pass device
     - 4 mm of pfet_01v8_lvt at l = 0.35
   * - output
     - 170 pF of MOS capacitance

Its own deck bench at the five corners (oscillator running with vctrl at
the middle of the window, ``signoff sim`` of the deck on an unmerged
branch at c603092, the block's last commit) gave 55 to 59 mV of dropout at 7.9 to 13.6 mA,
3.2 to 6.8 dB of rejection at 1 MHz, 0.04 to 0.22 dB at 10 MHz, a droop of
123 to 163 mV as the oscillator started from standby, start-up within the
bias wait and 75 to 118 uA of quiescent current.

.. list-table:: Attempts, ripple decks with the regulator in the bench, vctrl near the N = 16 lock point, 1 MHz
   :header-rows: 1

   * - Attempt
     - Supply gain (MHz/V)
     - Periodic jitter (ps)
     - Band 3 top at ss, -40 C
   * - vreg at 0.970 vdd, oscillator and transconductor on it
     - 68 at tt, 82 at fs_cold
     - 206 at tt, 247 at fs_cold
     - 625.5 MHz (1.66 V rail)
   * - vreg at 0.905 vdd, both on it
     - 15 at tt, 19 at fs_cold
     - 46 at tt, 57 at fs_cold
     - about 510 MHz (1.55 V rail)
   * - vreg at 0.905 vdd, transconductor alone on it
     - 48 at tt, 67 at fs_cold
     - 143 at tt, 200 at fs_cold
     - not run

The attempts are hand runs of the ripple decks at 01539cc, refitted with
the running-integral fit of b0ff0b1 (note Ripple fit aliasing the
oscillator's swing), with the corner files of the clean-clone CI run at
4c3f492.

Cause: the core runs out of headroom. At 0.970 of vdd the pass device has
about 55 mV and sits in triode, where its output conductance is larger
than its transconductance, and the load is close to a current source, so
only the loop can hold vreg; the rail then follows vdd to within 5 dB. At
0.905 of vdd the rail is 22 dB quieter, but on 1.55 V the oscillator's own
gain rises to 139 MHz/V at tt (46 MHz/V on 1.8 V), and band 3 falls well
short of 600 MHz at ss, -40 C. With the transconductor alone on the quiet
rail its share falls to 3 to 7 uA/V of input current, and what is left is
the oscillator's own rail gain, 45 to 62 MHz/V.

Fix: not in this design. None of the three forms is in pll_core, because
the first gives nothing and the other two break the range row. The
ripple row stays unmet on the pending list. It needs a core with about
0.25 V more headroom at 1.71 V, where the oscillator alone moves 13 MHz/V
or less, and then the regulator at about 0.905 of vdd.
