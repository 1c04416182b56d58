Band overlap lost at -40 C
==========================

The first cut of the threshold share (rt l = 108, PTAT share w = 17.2, so
iref_osc 61 uA at tt and 77 uA at ss and -40 C) met the range rows with the
drawn oscillator, band 3 reaching 677.4 MHz at ss and -40 C and band 0
starting at 260.5 MHz at ff_cold. Bands 2 and 3 then overlapped by only
4.7 % at ss and -40 C, under the 5 % row, and by 6.5 % at fs_cold and 7.7 %
at sf, -40 C and 1.71 V. The figures come from a scratch copy of the tuning
deck under the sign-off headers with the extracted oscillator, every band
at both taps.

Cause: at -40 C the transconductor's degenerated device conducts little
below about 0.6 V, so the window's current span is its part alone, about
0.42 mA at ss and -40 C. A large fixed current under it shrinks the ratio
of the window's ends, 0.634 to 1.055 mA there, while the bands step by
1.48 in frequency. More current also buys little at the top there, because
the sinks are in triode at the bottom of the ramp: band 3 reached
624.6 MHz at 0.932 mA and 677.4 MHz at 1.055 mA.

Fix: the threshold share is scaled to about 0.9 and the PTAT share cut, so
that iref_osc is 70 uA at -40 C and 57 uA at tt. The tuning bench then
gives 9.2 % overlap and 657.7 MHz at ss and -40 C, and 10.1 % and
755.0 MHz at fs_cold (Block bench records, Oscillator tuning). Overlap at ss and -40 C and the top of
band 3 there trade against each other through the fixed current. Runs of
the extracted oscillator alone on an ideal input current at ss and -40 C
put the best top at about 650 MHz for 10 % overlap with this
transconductor's span.
