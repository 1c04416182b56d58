Jitter over the limit at ss_hot
===============================

Bench model at ss_hot (``signoff sim signoff/pll.toml model --corner
ss_hot``, model with schematic parameters, on a copy of the tree that held
the noise estimate before it was merged) gave jitter_ps = 19.7 against the
specification's 15 ps, with the register defaults at N = 16 (alpha 5/16,
icode 2, bandwidth 2.24 MHz in band 3). tt gave 12.8 ps and ff_cold 9.5 ps.

Cause: the closed-loop phase noise, mostly the oscillator's load gate,
peaks at about -88 dBc/Hz near 400 kHz, inside the loop bandwidth, and no
loop setting within the rows removes enough of it. The open-loop sources of one run of the noise estimate at
ss_hot (band 3, vctrl 0.904 V), closed with the sampled loop at other code
pairs in a one-off script, gave:

.. list-table::
   :header-rows: 1

   * - alpha, icode
     - Bandwidth (MHz)
     - Phase margin (deg)
     - Jitter (ps)
   * - 4/16, 2
     - 1.86
     - 69.9
     - 23.3
   * - 5/16, 2 (default)
     - 2.24
     - 73.0
     - 20.4
   * - 5/16, 4
     - 2.45
     - 67.6
     - 19.5
   * - 6/16, 7
     - 3.14
     - 64.8
     - 16.9

The default's jitter in this script differs from the bench's 19.7 ps by the
spread between two runs of the noise estimate. Even a loop past the
specification's 3 MHz stays over 15 ps, and 6/16 breaks the alpha rule at
ss_hot (alpha Kinc/Kavg = 0.32).

Not fixed in the loop. The oscillator's noise must come down, and the
defaults are kept at the widest pair that the bandwidth target and the
alpha rule allow.

The oscillator's input mirror and load-gate branch were changed afterwards
(Noise of the input and load-gate mirrors). Bench model as ``make
corner-cases`` ran it on that design (``signoff sim signoff/pll.toml model
--corner tt,ss_hot,ff_cold``, model with schematic parameters, alpha 5/16
and icode 3 at N = 16) gave 11.9 ps at ss_hot in band 3, and 6.7 ps at tt
and 5.6 ps at ff_cold, both in band 2.
