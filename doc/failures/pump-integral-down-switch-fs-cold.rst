Integral down switches short of gate drive at the top of the window
===================================================================

Because the pump bench cannot reach 600 MHz inside the window at fs_cold
(see the note on the pump bench's target at fs_cold), its samples there were
run once more by hand on a copy of the deck at e138156 whose top level was
forced to 1.2 V. Two of the eleven runs then locked, and fs_cold sample 5,
at vctrl 1.127 V, gave a static phase error of 51.3 ps and a spur of -36.3
dBc, 1.3 dB from the specification's limit. The fb edge sat 53 ps ahead of
ref, and the pumps saw dn 88 ps wider than up.

Cause: at 1.71 V and -40 C the lvt nfet steering switches (1/0.15 um) have
0.58 V of gate drive with their source near 1.13 V and their body on vss.
With 5.8 uA flowing, sink_node sat 0.30 V below dummy, against 0.02 V for
the pfet switches on the source side. A threshold difference between
down_out and down_dummy in that region changes the node's voltage between
the two states, and at every pulse the node carried about 0.55 fC more up
than down charge into vctrl.

A trial with each steering switch paired with a switch of the other type
(nfet beside the up switches, pfet beside the down switches, driven by the
existing gate inverters) gave 9.4 ps at sample 5, though the added devices
also change the draw of the devices after them, so that is not the same
realisation. It moved the nominal static phase error at tt from 9.6 to
35.5 ps, so it was not taken.

Fix: not done. The case arises only where 600 MHz lies at the top of the
window at the low supply and cold. The oscillator's range at fs_cold has
since been restored (Range lost at the skewed corners), and the tuning
bench at e0177d9 puts 600 MHz at 0.847 V in band 3 there, far from the
1.200 V top tap. The pump bench at fs_cold has not been recorded on the
restored oscillator.
