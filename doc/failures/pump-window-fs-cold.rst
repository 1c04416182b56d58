Pump bench target above the window at fs_cold
=============================================

Once the pump bench took its vctrl levels from the taps of its own pll_bias,
the run at fs_cold (signoff sim, nominal devices) ended without figures:
band 3 spans 295.8 to 571.2 MHz between the taps at 0.475 and 1.140 V, so
600 MHz cannot be held in lock inside the window. The earlier deck, which
swept to a fixed 1.2 V, had locked there at 1.183 V.

Cause: the preset ladder divides vdd, so at 1.71 V its top tap was 1.14 V,
and fs at -40 C is the oscillator's slowest corner. The pump and detector
are not involved.

Fix: none in the pump or detector. The deck ends with a message and no
figures when the target lies outside the window, so both pump rows failed
at fs_cold until the oscillator's range reached 600 MHz there. The ladder
and the oscillator's reference have since been changed (Range lost at the
skewed corners), and the tuning bench at e0177d9 gives band 3 up to
755.0 MHz at fs_cold at the top tap of 1.200 V.
