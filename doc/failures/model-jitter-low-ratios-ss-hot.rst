Jitter over 15 ps at N = 8 and 12 at ss_hot
===========================================

``make noise-ratios CORNER=ss_hot`` at ab9fc65 (bench model at ss_hot, then
the noise estimate at N = 8 to 14 on the same parameter set, extracted
pll_oscillator) gave 16.41 ps at N = 8 and 17.47 ps at N = 12, against the
15 ps that the specification gives at 600 MHz. N = 10 gave 12.22 ps, N = 14
13.13 ps and N = 16 11.80 ps. The jitter row judges N = 16 alone, so no row
failed.

Cause: the band search now compares the bands at the mid tap that the bias
gives at ss_hot (0.807 V), not at 0.85 V. There band 2 lies nearest 300 MHz
(345.3 MHz against 228.0 MHz in band 1) and band 3 nearest 450 MHz
(516.4 MHz against 345.3 MHz in band 2). At 0.85 V both pairs were within
1 MHz of a tie. The search therefore keeps a faster band at both ratios,
which then runs low in its window (vctrl 0.678 V at N = 8 and 0.673 V at
N = 12), where the load gate gives 12.45 and 13.67 ps. Both ratios run the
narrower alpha code 1 (4/16).

Not fixed. The band search follows the logic. The oscillator's reference
and the preset ladder have changed since (Range lost at the skewed
corners), so the mid tap at ss_hot is now 0.825 V, and the register
defaults have changed too (alpha 5/16 and icode 1 at N = 12). The estimate
at the other ratios has to be repeated with ``make noise-ratios`` on the
present design, and no such run is recorded.
