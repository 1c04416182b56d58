Phase noise and jitter
======================

The specification's jitter row is judged on an estimate. ngspice has no
periodic noise analysis and its devices are silent in transient, so
model/noise_estimate.py builds the open-loop phase noise of every source from .noise
runs at frozen bias points and from sensitivities that transient runs
measure, and the loop then shapes it (model/noise_shaping.py). The
kicked impulse sensitivity is measured by model/impulse_sensitivity.py. The noiseless transient runs give sensitivities only, never
a jitter figure. Every figure on this page is an estimate. Those of
Results were made on the schematic before the oscillator was drawn, unless
a table says otherwise, and those of Other ratios on the drawn oscillator.

The estimate probes the oscillator's devices by their schematic names. When
the oscillator is the extracted layout, model/noise.py (the .noise decks
and device names) first writes a copy
of the netlist (cells_named.spice in the run folder) in which the drawn
units of each schematic MOSFET, found by model, gate, drain and source,
bulk and length, are merged into one device under the schematic's name, with
the widths, finger counts and junction areas summed. The shorted dummies
of the input mirror are dropped and the extracted capacitances are kept.

The estimate is made at the band, control voltage, proportional alpha code
and detector overlap that the caller gives. The oscillator_noise bench
(``signoff sim signoff/pll.toml oscillator_noise --corner X``, no row) finds
the band and control voltage for 600 MHz itself, band 3 unless 600 MHz lies
below its window, which runs between the preset taps of the bench's own
bias, and closes the loop with its own fixed loop gain. It runs the
proportional pump at the register default alpha code of N = 16 and takes
an overlap of 300 ps, the top of the detector's budget, because it runs no
detector deck. Bench model runs
the same estimate at the register defaults for N = 16 (alpha code and
icode), in the band that the search keeps, with the overlap that the
detector deck measures at the corner. It closes the loop with the model's
z-domain loop, prints the jitter row (Loop model document) and, beside it, a
line that states the alpha code, the overlap and the reference and divider
assumptions below.
``make noise-plot`` draws doc/phase_noise.png from bench model at tt, at
the register defaults for N = 16 in the band that the search keeps. The
plot in doc/ was drawn the same way by ``make datasheet`` from the sign-off
run at a59a31b.

Sources
-------

Each source is a group of devices. A current that enters the oscillator
is taken as a relative noise, the current's density over its dc value
squared, and turned into frequency noise by the gain that a transient step
of that current measures. The devices of the oscillator core go through
the impulse sensitivity instead.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
     - Path to the output
   * - fixed current, gm path, transconductor steering
     - pll_transconductor, grouped by branch
     - relative noise of iin, times the input gain
   * - bias
     - pll_bias
     - relative noise of iin, times the input gain
   * - proportional pump idle
     - pll_proportional_pump with up and dn low, at the ratio's register
       default alpha code
     - relative noise of iin, times the input gain
   * - proportional pump overlap
     - pll_proportional_pump with up and dn high, times the detector
       overlap measured at the corner over the reference period
     - relative noise of iin, times the input gain
   * - input mirror
     - XMN0 and the standby device on iin
     - relative noise of iin, times the input gain
   * - load gate
     - XMN3, XMP0 and the standby device on pbias
     - relative noise of the load-gate current, times twice the swing gain
   * - sinks, loads, pair
     - XMN1 and XMN2, XMP1 and XMP2, XMA and XMB
     - impulse sensitivity of the drain and source nodes
   * - oscillator other
     - bank switches and arm resistors, standby devices on the drains
     - impulse sensitivity of all four core nodes, taken as uncorrelated
   * - bias users, estimated
     - the diodes that stand for the integral pump's and the buffer's bias
       inputs
     - relative noise of iin, times the input gain
   * - reference
     - none
     - noiseless, a datasheet condition
   * - divider and detector
     - the detector's ref receiver, as a unit stage
     - per-edge timing noise at the reference input

Method
------

A nominal transient of bias, transconductor, oscillator, buffer and
prescaler load, as in the tuning bench, gives the frequency f0 and the
mean input current. Two more runs of the same length give the input gain
K = dln f / dln iin, from a 10 mV step of vctrl, and the swing gain G, the
relative frequency change over a 1 % step of XMP1's width. Both loads
together count twice G.

The impulse sensitivity comes from 24 triangular kicks of 2 fC on sp and
24 on outp, three cycles apart, in one transient of 200 steps a cycle, run
once with positive and once with negative kicks. A kick's sensitivity
Γ (s/C) is half the difference of the two runs' edge shifts over the two
edges of the third cycle after it, less the same over the two edges before
it, per unit charge. The phase of each kick is read from the edges. The
sensitivity of sn and outn is that of sp and outp one falling crossing
later. A run of characterise that kicked all four nodes, at tt with the
bench's header and netlist and its control voltage, agreed with this within
0.5 dB for every source (the pair, the largest difference, gave
-110.3 dBc/Hz against -109.9 dBc/Hz). The bench prints kick_nonlinearity, the
even part of the responses over the odd part, from the kicks that the
nominal run also covers.

For the .noise runs the oscillator is held at 48 points evenly spread over
its last nominal cycle. Sources hold outp, outn, sp, sn, iin and pbias at
their values there, and one .noise run for each core node reads the noise
current in its source, device by device. A device's white density is its
density at 1 GHz less its flicker part, and its flicker density at each
offset is its 1/f component there. iin and pbias are read the same way
once, at the cycle's mean voltages, with the transconductor, the bias and
the proportional pump in the deck.

The spectra, with f the offset, are

* a relative current noise S_I/I^2: S_phi(f) = (f0 K)^2 S_I/I^2 / f^2, with
  2G in place of K for the load gate;
* white noise through the impulse sensitivity:
  S_phi(f) = f0^2 mean(Γ^2 S_w) / f^2, the mean taken over the cycle;
* flicker noise through the impulse sensitivity:
  S_phi(f) = f0^2 mean(Γ sqrt(S_f(f)))^2 / f^2.

For a device, Γ is that of its source node less that of its drain node
for an nfet, the reverse for a pfet, and zero at a supply.

The loop shapes oscillator sources by \|1/(1+L)\|^2 and input sources by
\|N L/(1+L)\|^2. The bench uses a sampled type-II loop with one cycle of
delay, L(z) = g z^-1/(1 - z^-1) (1 + (g/4)/(1 - z^-1)) with g = 0.25, which
has its 3 dB bandwidth near 2.2 MHz. Jitter is the total integrated from
10 kHz to 15 MHz. The plot stops at half the reference frequency.

The divider and detector figure is a stated estimate. A .noise run of the
ref receiver at its dc trip point gives the rms noise on its sense node,
and a transient with the 0.5 ns reference edge gives the slew there. Their
ratio is the timing noise of one stage. Every comparison is taken to hold
eight such stages (two receivers, and six for the prescaler and the
counter), white and independent from edge to edge, so the input-referred
density is (2π fref)^2 2 σ^2 / fref.

Every deck sets ``.options sparse``. ngspice 45 on this machine is built
with KLU but reports the sparse solver for these decks. With
``.options klu`` a .noise run at tt left its output vectors empty, so the
code fails any run whose log names KLU or lacks the sparse solver's line.
The decks also need the kit's ``ngbehavior=hsa``, which the .spiceinit
that signoff writes sets. Run without it, the bench's own nominal deck at
tt gave 583.8 MHz instead of 600.0 MHz, so the code also fails a run whose
log does not show that compatibility mode.

Results
-------

Each column of the first two tables is one run of ``signoff sim
signoff/pll.toml oscillator_noise --corner X`` on the schematic, before
pll_oscillator was drawn. The third table is the same bench at fd2ffa0,
with pll_oscillator extracted from its layout, run once at each corner
outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band, vctrl_v
     - 3, 0.659
     - 3, 0.853
     - 2, 0.753
   * - f0_mhz
     - 600.0
     - 600.0
     - 600.0
   * - k_input (k_input_isf)
     - 0.886 (1.004)
     - 0.831 (1.059)
     - 0.926 (1.013)
   * - swing_gain (swing_gain_isf)
     - 0.680 (0.708)
     - 1.289 (1.347)
     - 0.444 (0.423)
   * - kick_nonlinearity
     - 0.017
     - 0.046
     - 0.011
   * - oscillator_l1m_dbc
     - -93.1
     - -89.7
     - -95.4

.. list-table::
   :header-rows: 1

   * - Source
     - tt, L(1 MHz) dBc/Hz, jitter ps
     - ss_hot, L(1 MHz) dBc/Hz, jitter ps
     - ff_cold, L(1 MHz) dBc/Hz, jitter ps
   * - load gate
     - -97.0, 5.26
     - -91.9, 9.57
     - -102.1, 2.91
   * - input mirror
     - -97.4, 5.06
     - -98.3, 4.63
     - -97.7, 4.81
   * - sinks
     - -105.5, 2.09
     - -99.1, 4.27
     - -109.2, 1.37
   * - loads
     - -105.7, 1.99
     - -100.5, 3.63
     - -110.2, 1.19
   * - pair
     - -109.9, 1.28
     - -105.9, 2.01
     - -111.2, 1.09
   * - oscillator other
     - -128.6, 0.15
     - -123.3, 0.27
     - -124.3, 0.24
   * - gm path
     - -106.7, 1.83
     - -104.8, 2.26
     - -108.1, 1.55
   * - fixed current
     - -108.4, 1.64
     - -109.7, 1.38
     - -109.4, 1.51
   * - transconductor steering
     - -155.5, 0.01
     - -151.5, 0.01
     - -158.6, 0.01
   * - bias
     - -119.7, 0.60
     - -121.4, 0.47
     - -120.2, 0.59
   * - proportional pump idle
     - -167.0, 0.01
     - -164.0, 0.01
     - -171.1, 0.00
   * - proportional pump overlap
     - -115.6, 0.65
     - -115.5, 0.65
     - -116.8, 0.55
   * - divider and detector (input)
     - 0.50
     - 0.64
     - 0.39
   * - reference (input)
     - 0
     - 0
     - 0
   * - jitter_ps, total
     - 8.39
     - 12.52
     - 6.46

.. list-table::
   :header-rows: 1

   * - Figure, extracted pll_oscillator at fd2ffa0
     - tt
     - ss_hot
     - ff_cold
   * - band, vctrl_v
     - 3, 0.784
     - 3, 0.976
     - 2, 0.867
   * - swing_gain (swing_gain_isf)
     - 0.780 (0.817)
     - 1.410 (1.491)
     - 0.509 (0.483)
   * - kick_nonlinearity
     - 0.018
     - 0.072
     - 0.014
   * - oscillator_l1m_dbc
     - -93.3
     - -89.9
     - -95.8
   * - jitter of the load gate, input mirror and sinks (ps)
     - 5.49, 4.66, 2.05
     - 9.66, 3.98, 4.18
     - 3.12, 4.40, 1.21
   * - jitter_ps, every source
     - 8.23
     - 12.20
     - 6.13

After the oscillator's reference moved to the threshold share, the same
bench on the drawn oscillator at e0177d9 gave 8.15 ps at tt and 12.13 ps at
ss_hot, with the swing gain unchanged at 0.78 and 1.41 (note Range lost at
the skewed corners).

k_input_isf and swing_gain_isf are the same gains predicted from the
impulse sensitivity and the device currents at the frozen points, a check
on the kicks. swing_gain_isf agrees within 5 %. k_input_isf reads 9 to 27 %
above k_input, so the input-current sources use the measured k_input.

The table below sums the jitter of each part of the budget in quadrature.

.. list-table::
   :header-rows: 1

   * - Part
     - Budget
     - tt
     - ss_hot
     - ff_cold
   * - oscillator's own sources (input mirror, load gate, sinks, loads,
       pair, oscillator other)
     - 7 ps, L(1 MHz) at most -96 dBc/Hz
     - 7.96 ps, -93.1 dBc/Hz
     - 12.19 ps, -89.7 dBc/Hz
     - 6.01 ps, -95.4 dBc/Hz
   * - input currents (transconductor, bias, proportional pump)
     - 4 ps
     - 2.61 ps
     - 2.77 ps
     - 2.31 ps
   * - divider and detector
     - 3 ps
     - 0.50 ps
     - 0.64 ps
     - 0.39 ps
   * - total
     - 8.6 ps, specification 15 ps
     - 8.39 ps
     - 12.52 ps
     - 6.46 ps

Every corner meets the specification's 15 ps. The oscillator's own
sources miss their budget at tt and ss_hot, and its L(1 MHz) misses
-96 dBc/Hz at all three corners. The input currents and the divider meet
theirs.

One run of the bench took 2.8 to 3.2 minutes of ngspice CPU time with the
stock build at these three corners, the search for the control voltage
included.

Other ratios
------------

The jitter row judges 600 MHz, so bench model runs the estimate at N = 16
alone. ``make noise-ratios CORNER=X`` runs bench model at corner X and then
the estimate at N = 8, 10, 12 and 14 on that run's parameter set and corner
files, each at its register defaults in the band that the search keeps,
with the overlap measured at the corner. Its log is written to
build/noise_ratios/X.log. The table gives the runs at tt (at 8921912) and
ss_hot (at ab9fc65, whose estimate at the other ratios was run by
``python -m benches.model_bench --other-ratios`` on the run folder), on the
extracted pll_oscillator and the schematic of every other cell. N = 16 is
the bench's own jitter_ps. Both runs predate the re-proportioned preset
ladder, the oscillator's reference from the pair's threshold and the
present register defaults. The alpha codes in the table are those of that
time, and the icodes were 3, 2, 3, 3 and 3 at N = 8 to 16. The package now
holds alpha code 1 at N = 8 and 10, alpha code 2 at N = 12 to 16 and
icode 1 at every ratio, and no estimate at the other ratios with them is
recorded here.

.. list-table::
   :header-rows: 1

   * - N
     - alpha code
     - tt: band, vctrl (V), jitter (ps)
     - ss_hot: band, vctrl (V), jitter (ps)
   * - 8
     - 1
     - 1, 0.884, 7.69
     - 2, 0.678, 16.41
   * - 10
     - 2
     - 2, 0.713, 7.79
     - 2, 0.888, 12.22
   * - 12
     - 1
     - 2, 0.888, 7.95
     - 3, 0.673, 17.47
   * - 14
     - 2
     - 2, 1.057, 6.84
     - 3, 0.824, 13.13
   * - 16
     - 2
     - 3, 0.785, 7.56
     - 3, 0.972, 11.80
   * - CPU of N = 8 to 14 (s)
     -
     - 382
     - 317

At ss_hot N = 8 and 12 exceed 15 ps (Jitter over 15 ps at N = 8 and 12 at
ss_hot). The estimate at N = 16 took 60 s of CPU in bench model at both
corners, with other simulations on the machine.

What the estimate leaves out
----------------------------

* The integral pump. A hand calculation at icode 3 (8 uA) takes its
  sources' channel noise during the overlap as about 2.6e-24 A^2/Hz for
  1 % of the time, which gives about -116 dBc/Hz inside the loop bandwidth
  at N = 16 and about 0.6 ps. The default at N = 16 is now icode 1
  (4 uA), which was not calculated.
* The buffer's and the prescaler's own noise on the output edge. A
  per-edge estimate of 50 fs gives a floor near -162 dBc/Hz and about
  10 fs.
* Supply and substrate noise, which the specification leaves to later
  work.
* Layout, except the oscillator's. The decks run the extraction of
  pll_oscillator and the schematic of every other cell with its estimated
  wire loads.
* Mismatch. No sample was run.
* Other points of the band than the one where the loop locks.
* The bias-line sources are taken at the cycle's mean bias, and both loads
  are given twice the one-load swing gain.
* The bank devices' noise is summed over the four core nodes as if
  uncorrelated.
* The proportional pump's overlap noise is counted as white over the
  overlap.
* The divider's flicker noise, and its stage count, which is a guess.
* Above half the reference frequency the sampled loop gain repeats, so the
  closed-loop spectra there mean nothing.
* The oscillator's frequency still drifts after start-up. At ss_hot it is
  0.7 % higher at the end of the kick runs (280 ns) than in the window
  from 30 to 70 ns that gives f0, against 0.1 % at tt.

Design changes
--------------

The first estimate missed the specification at ss_hot (20.0 ps) and the
budget at every corner, so the oscillator's input mirror and load-gate
branch were changed. The notes Noise of the input and
load-gate mirrors, Band 3 top lost to the longer sinks and Load-gate noise
at ss_hot give the runs, the results and what remains.
