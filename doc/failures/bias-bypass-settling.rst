Fixed current not settled at the end of the bias wait
=====================================================

With iref_osc taken from the complementary share less a constant-gm share,
the transconductor bench (run by hand with the sign-off header) gave
settle_error_pct of -24.7 at ff and 125 C and -1.7 at ss_hot.
release_error_pct, taken 1.2 us after fast_settle falls, was still -22.7
at ff and 125 C.

Cause: the bypass was a single nmos between iref and fixed_gate. At ff and
125 C the sink was down to 13 uA, so the diode held iref at 1.24 V, and
with the body at vss the nmos had too little gate drive to conduct.
fixed_gate then came down from vdd through rf alone, with a 12 us time
constant.

A pmos half was added with its own inverter. The bench then showed a
second, smaller error of -0.4 % at ss_hot and -0.7 % at ff and 125 C,
because the mirror had meanwhile been lengthened to l = 3 um for noise.
The diode then had a transconductance of only about 40 uS at hot, and the
gate settled with a time constant near 0.2 us.

Fix: the bypass is a transmission gate (mnfast and mpfast, with mpfinv and
mnfinv), and iref_osc is doubled to about 50 uA at tt with mpref at
9.6/3 um. The mirror ratio is now 8.3. settle_error_pct is under 0.01 % in
magnitude at all five runs of the transconductor bench.
