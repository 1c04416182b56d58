Counter latches with long-channel keepers could not be written
==============================================================

The first cut of pll_counter built every latch from a pass gate, a forward
inverter and an unclocked feedback inverter with long channels (pfet
l=0.4, nfet l=0.8, both 0.42 um wide). A scratch deck of pll_prescaler and
that counter at ratio 0, driven at 800 MHz through an inverter pair, was
run by hand at tt. fb rose once after reset release and then stayed low.
The feedback node of the first stage settled at 1.18 V and the storage
node of the first master latch at 0.62 V, so neither side won.

Cause: a keeper only works when the path that writes the latch is several
times stronger. Operating points of single devices at a drain voltage of
0.9 V and full gate drive gave these currents:

.. list-table::
   :header-rows: 1

   * - Device
     - tt (uA)
     - ss_hot (uA)
     - ff_cold (uA)
   * - nfet_01v8 w=0.42 l=0.8 (old keeper)
     - 60
     - 35
     - 98
   * - pfet_01v8 w=0.42 l=0.15
     - 61
     - 47
     - 82

The keeper nmos was as strong as a minimum pmos, and the feedback gate
writes a high through a two-high pmos stack and a pass gate. A keeper four
times weaker than that path needs a channel of about 4 um, which puts some
15 fF of gate on every latch output.

Fix: the nmos half of the feedback is clocked, with a series nmos that is
off while the latch is open, so a high is written without a fight. The
pmos half stays unclocked at w=0.42 l=0.5, which carries 21.6, 17.1 and
28.4 uA at tt, ss_hot and ff_cold against 98, 57 and 151 uA for the two
minimum nmos in series that write a low. Each latch has seven transistors.
A version with both halves clocked (eight transistors a latch, 145 in the
counter) also passed the divider bench at all three corners and was set
aside for its count.
