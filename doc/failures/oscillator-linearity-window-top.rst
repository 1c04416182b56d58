Kinc/Kavg falls at the top of the window
========================================

Stepping the drawn oscillator's input current 3 % about the ends of each
band's window (Block bench records, Oscillator tuning) gave Kinc/Kavg of
0.76 to 0.81 at the top of band 3 at the five corners, 0.64 at ss, -40 C
and 1.71 V and 0.40 at sf, -40 C and 1.71 V, against the plan's 0.85 to
1.15. With the earlier bias and the fixed 0.5 to 1.2 V window the same
runs gave 0.75 to 0.85 at the five corners, 0.73 and 0.28.

Cause: the frequency stops following the current once the sinks run short
of headroom. The on side's drain sits at vdd less the load diode's vsg,
and the off side's source ramps down to that level less the pair's turn-on
voltage. In band 3 the source reaches 0.17 V at 0.77 mA at fs_cold and
0.12 V at 0.93 mA at ss and -40 C (scratch runs with the earlier bias),
where the 2 um sinks are in triode, so the ramp slows at the
end of each half cycle, the more so as the current rises. Slow PMOS (ss,
sf) and the low supply take the most headroom, which is also why the
supply gain reads 302 and 415 MHz/V at ss and sf at -40 C and 1.71 V.

Not fixed. Wider loads lower the diode's vsg and gave back about 10 % of
frequency at ss and -40 C, but raised the swing gain at ss_hot from 1.23 to
1.50 and the jitter estimate from 12.2 to 15.2 ps (note Range lost at the
skewed corners). The loop model takes the measured incremental gain, so the
bandwidth and phase margin rows carry the effect. A local regulator, whose
dropout comes out of the same headroom at 1.71 V, makes this worse unless
the core gains headroom first.
