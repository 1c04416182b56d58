Noise estimate found no devices in the drawn oscillator
=======================================================

In the first sign-off run of signoff/pll.toml with the drawn oscillator
(at 86b3016, on a clone of main), bench model stopped at every corner with
"the oscillator has no device xmn0", so the bandwidth, phase margin,
jitter, cold lock and relock rows had no value.

Cause: the noise estimate probes the oscillator's devices by their
schematic names (xmn0, xmp1 and the rest), and the extracted netlist names
its devices X0, X1 and so on, one for every drawn finger. Sign-off keeps the
schematic's net names, so only the device names were missing.

Fix: model/noise.py merges the drawn units of each schematic MOSFET into one
device under the schematic's name before the estimate (Phase noise and
jitter, first section), with the widths, finger counts and junction areas
summed, and drops the mirror's shorted dummies. The first version of that
merge kept the drawn arm resistors, and ``signoff sim signoff/pll.toml model``
then stopped with "no noise of xoscillator.xr0b at the outp probe": the
kit's res_high_po_0p35 wraps res_high_po one subcircuit deeper, where the
noise vector names no longer match. Each drawn resistor now takes the line
of the schematic resistor across the same nodes, the same device at the
same size. A drawn oscillator that
lacks a unit of a probed device is refused. tests/test_noise.py checks the
merge on a small netlist.
