Headroom lost to the longer mirrors
===================================

The longer, lower-noise mirrors raise every vsg in the transconductor. A
scratch deck of bias and transconductor, with the output held at 1.03 V
and vctrl at 1.2 V, run by hand at ss_hot, showed vds less vdsat of
-0.057 V for mngm and -0.002 V for mpgo when the stage mirror was w = 60,
l = 1.5 um. The transconductor bench at ss and -40 C showed the fixed
current 9 % low once the sink current had been doubled with the previous
cascode mnko (w = 8 um). Widening mnko to 16 um restored the current, but
the scratch deck of the bias alone still showed osc_low at 0.13 V and mnoc
only 0.02 V above its vdsat, because the diode mpref holds iref at 0.36 V
there.

Cause: the stage diode sets the drain of mngm, so a higher vsg takes the
drain headroom of mngm at the top of the window. At ss and -40 C the mpref
diode needs 1.34 V of vsg, which leaves the sink stack about 0.36 V.

Fix: the stage mirror is widened to w = 80 um, which lowers the diode vsg
and gives mngm back its drain headroom. The steering switch mpso is
widened to w = 200 um, so that its drop at the top of the window is about
45 mV. The cascode mnko is w = 32 um. At ss_hot the same deck now gives
0.041 V for mpfo, 0.10 V for mpgo and 0.043 V for mngm, and
iosc_compliance_pct (output from 0.85 to 1.03 V) is 1.93 in the
transconductor bench. At ss and -40 C mnoc keeps about 0.05 V over its
vdsat.
