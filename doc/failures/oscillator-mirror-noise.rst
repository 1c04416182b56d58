Noise of the input and load-gate mirrors
========================================

The first estimate of the jitter at 600 MHz came to 13.9 ps at tt and
20.0 ps at ss_hot, against a budget of 8.6 ps and the specification's
15 ps. The open-loop oscillator sources gave -88.5 dBc/Hz at 1 MHz at tt,
against -96 dBc/Hz. Two sources carried almost all of it, the input mirror
(-93.2 dBc/Hz and 7.9 ps at tt) and the load-gate branch (-90.7 dBc/Hz and
10.7 ps at tt, 17.8 ps at ss_hot). Each figure in this note is from
``signoff sim signoff/pll.toml oscillator_noise --corner X`` on the
schematic, with the oscillator of the step named.

Cause: flicker and channel noise of the l = 1 NMOS devices at iin. At tt
the diode XMN0 gave a relative noise of 3.2e-15 /Hz at 1 MHz and the
load-bias device XMN3 3.1e-15 /Hz, against 5e-16 /Hz for every current into
the oscillator. XMN0 moves the sinks and the loads together and reaches the
frequency through the input gain (dln f / dln iin = 0.91). XMN3 and the
load diode XMP0 (5e-16 /Hz) move both loads alone and reach it through
twice the swing gain (2 x 0.58 at tt, 2 x 1.07 at ss_hot), so the
load-gate branch, which the plan did not list, was the larger of the two.
The impulse sensitivity shows why. Taken over the cycle with the device
currents, it gives 1.21 for a common relative change of both load currents
and -0.20 for one of both sinks, so the frequency follows the loads.

A diode of l = 3 with the sinks left at l = 1 was tried first and dropped.
Single devices at 0.5 and 0.9 mA (operating point runs under the sign-off
headers of the three corners) need a w of 140 at l = 3 to match the gate
voltage of the w = 60, l = 1 diode at 0.5 mA, but then sit 13 mV higher at
0.9 mA at tt and 28 mV higher at ss_hot. The mirror ratio would then grow
with current, which bends the tuning curve.

Fix: every device of the mirror is at l = 2 with its width doubled, so the
ratio holds over the window (XMN0 w=120, XMN1 and XMN2 w=360, XMN3). The
load-gate branch carries 3 iin (XMN3 w=360, XMP0 w=48), which cuts the
relative noise of both its devices to about a third while the loads stay
at 6 iin. The trimmed band-3 capacitor of the note Band 3 top lost to the
longer sinks is in both later steps.

.. list-table::
   :header-rows: 1

   * - Step, corner
     - Input mirror L(1 MHz), jitter
     - Load gate L(1 MHz), jitter
     - Total jitter
   * - first cut, tt
     - -93.2 dBc/Hz, 7.9 ps
     - -90.7 dBc/Hz, 10.7 ps
     - 13.9 ps
   * - first cut, ss_hot
     - -94.5 dBc/Hz, 6.9 ps
     - -86.3 dBc/Hz, 17.8 ps
     - 20.0 ps
   * - first cut, ff_cold (band 2)
     - -93.4 dBc/Hz, 7.8 ps
     - -94.4 dBc/Hz, 6.9 ps
     - 10.9 ps
   * - l = 2 mirror, branch at iin, tt
     - -97.4 dBc/Hz, 5.1 ps
     - -92.6 dBc/Hz, 8.8 ps
     - 10.9 ps
   * - l = 2 mirror, branch at iin, ss_hot
     - -98.4 dBc/Hz, 4.5 ps
     - -87.4 dBc/Hz, 16.2 ps
     - 18.1 ps
   * - l = 2 mirror, branch at 3 iin, tt
     - -97.4 dBc/Hz, 5.1 ps
     - -97.0 dBc/Hz, 5.3 ps
     - 8.4 ps
   * - l = 2 mirror, branch at 3 iin, ss_hot
     - -98.3 dBc/Hz, 4.6 ps
     - -91.9 dBc/Hz, 9.6 ps
     - 12.5 ps
   * - l = 2 mirror, branch at 3 iin, ff_cold (band 2)
     - -97.7 dBc/Hz, 4.8 ps
     - -102.1 dBc/Hz, 2.9 ps
     - 6.5 ps

At tt the relative noise at 1 MHz is now 1.3e-15 /Hz for XMN0, 4.2e-16 /Hz
for XMN3 and 1.8e-16 /Hz for XMP0. XMN0 is still over 5e-16 /Hz, and its
white part is 40 % of that, so a longer diode alone would not bring it
under.

The price, from transient runs of the oscillator at 600 MHz under the
sign-off headers:

* Power with the input branch at tt rises from 7.9 to 9.5 mW, inside the
  oscillator's 10 mW.
* Kinc/Kavg in band 3, from 10 mV steps of vctrl at 0.5, 0.85 and 1.19 V,
  falls from 0.91, 0.89 and 0.86 to 0.88, 0.88 and 0.81 at tt, and from
  0.83, 0.86 and 0.86 to 0.81, 0.83 and 0.79 at ss_hot. The plan asks for
  0.85 to 1.15, which the first cut already missed at the bottom of band 3
  at ss_hot. The loop model takes Kinc from the measured tuning, so the
  bandwidth rows will show the effect.
* The gate area at iin is 4.5 times that of the first cut, so the
  oscillator restarts more slowly. The standby_exit bench at tt
  (``signoff sim signoff/pll.toml standby_exit --corner tt``) now gives
  restart_ns = 33.0, against 5.4 before, still inside the four reference
  cycles between osc_enable and the counter's release.
* The swing gain at tt rises from 0.58 to 0.68, because the longer sinks
  no longer share the work of the loads' channel-length modulation.

The load gate still leads at ss_hot, as the note Load-gate noise at ss_hot
describes.
