Load-gate noise at ss_hot
=========================

With the mirror at l = 2 and the load-gate branch at 3 iin, the estimated
jitter at ss_hot is 12.5 ps (``signoff sim signoff/pll.toml
oscillator_noise --corner ss_hot``, schematic, sampled loop of g = 0.25).
That meets the specification's 15 ps but not the budget of 8.6 ps. The
load-gate branch alone gives 9.6 ps, against 5.3 ps at tt.

Cause: the swing gain. A 1 % step of one load moves the frequency by
1.29 % at ss_hot and 0.68 % at tt in the same bench, and the noise of XMN3
and XMP0 reaches both loads, so it counts twice that gain. The first cut
gave 1.07 % at ss_hot, 0.58 % at tt and 0.42 % at ff_cold in the same
bench, so the longer sinks raised the gain by about a fifth and the rest
belongs to the core. The sinks, the loads and the pair follow the same gain
through the impulse sensitivity and give another 6.0 ps together.

Why it stays: the gain is set by how the loads' channel-length modulation
places the low drain level, and the loads are already at the minimum
length. Lowering it needs a different load-to-sink ratio or a clamp on the
drains, which moves every band and the linearity, and was not attempted
here. A fourth iin in the branch would take about 1 ps more off ss_hot
for another 1 mW at tt, over the oscillator's power budget.
