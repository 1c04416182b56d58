Buffer iref diode left the bias sink without headroom
=====================================================

The first cut used a regular pfet_01v8 at w=4 l=0.5 as the diode that
pll_bias sinks 50 uA from. With the real bias block behind it, an
operating point at tt (scratch deck of oscillator, bias, buffer and
prescaler) put pbias at 0.42 V and the iref pin at 0.36 V. The cascoded
sink in pll_bias works down to 0.35 V, so ss_hot would have starved it.

Cause: the threshold of the regular PMOS rises steeply with length. At
l=0.5 it needs 1.38 V of vsg for 50 uA, against 0.94 V at l=0.15 and
0.74 V for pfet_01v8_lvt at w=8 l=0.5. The NMOS pass switch in series added
a second loss. Its source sits near 0.8 V, so body effect leaves it only
about 0.2 V of overdrive, and at w=1 it dropped 360 mV.

Fix: xreference and xcopy are pfet_01v8_lvt w=8 l=0.5 nf=2, and xpass is
2 um wide. An operating point of bias and buffer at each corner puts the
iref pin at 0.81 V at tt, 0.73 V at ss_hot and 0.90 V at ff_cold, with
50.1, 45.2 and 56.1 uA drawn, and at 0.66 V at ss_hot with the temperature
at -40 C.
