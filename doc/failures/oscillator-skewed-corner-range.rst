Range lost at the skewed corners
================================

With the control window at 0.5 to 1.2 V, the tuning bench on the drawn
oscillator reached only 603.2 MHz at the top of band 3 at fs_cold, 0.5 %
over the 600 MHz row (``signoff sim signoff/pll.toml tuning --corner
fs_cold --at temp=-40`` at 3a68599). A scratch copy of the deck under the
sign-off headers, which gave the same fs_cold figures to 0.01 MHz, put the
bottom of band 0 at 263.7 MHz at sf_hot, and the window's current at
0.346 to 0.767 mA at fs_cold against 0.550 to 1.089 mA at sf_hot.

Cause
-----

In the kit's models as installed, process fs gives the slow NMOS and the
fast PMOS, and sf the reverse. Operating points of single devices at 27 C
and 1 mA gave a vgs of 0.709, 0.660 and 0.611 V for nfet_01v8_lvt w=100
l=0.15 at fs, tt and sf, and a vsg of 0.955, 1.015 and 1.077 V for
pfet_01v8 w=48 l=0.15.

The capacitor swing is the turn-on voltage of the lvt pair (note Swing set
by the pair threshold), so the oscillator gives the fewest MHz per mA where
the NMOS is slow. iref_osc was the complementary share, the vsg of an lvt
PMOS across a resistor, which is lowest where the PMOS is fast. It read
40.9 uA at fs_cold against 61.3 uA at ss and -40 C, and 55.9 uA at sf_hot
against 30.8 uA at ff and 125 C. The fixed current thus fell where the
oscillator was slow and rose where it was fast, and the frequency moved
2.4 times between the two skewed corners. The share also ran out of
headroom at -40 C (mpb in triode), so at sf and -40 C it read 79.7 uA at
1.71 V and 89.4 uA at 1.89 V.

Attempts that did not help
--------------------------

Loads 1.5 times wider at the same length raise the low drain level, which
gives the sinks headroom at the bottom of the ramp. In the scratch deck
with the schematic this raised the top of band 3 at ss and -40 C by 10 %,
but band 0's bottom at ff and 125 C by the same amount, and the oscillator
noise bench (``signoff sim --schematic signoff/pll.toml oscillator_noise
--corner ss_hot``) gave a swing gain of 1.50 against 1.23 and a jitter
estimate of 15.2 ps against 12.2 ps. The loads stay as drawn.

A threshold share from an lvt device at l = 0.5 or l = 1 followed the pair
poorly. Over the five corners and seven crossings its best ratio of the
lowest band 3 top to the highest band 0 bottom was 2.37 against 2.79 at
l = 0.15 (operating-point runs of the bias and transconductor, with the
frequency scaled from the drawn oscillator's tuning).

Fix
---

iref_osc is now a threshold share: an lvt NMOS of the pair's length in weak
inversion, whose vgs a follower forces across a res_high_po, less a PTAT
share. It reads 70.4 uA at fs_cold and 70.5 uA at ss and -40 C, 31.5 uA at
sf_hot and 27.7 uA at ff and 125 C, and moves 1.6 % between 1.71 and
1.89 V at sf and -40 C. With the preset ladder's new taps the tuning bench
gives band 3 up to 755.0 MHz at fs_cold and band 0 from 174.9 MHz at
sf_hot. The figures at every corner and crossing are in the Block bench
records (Oscillator tuning). The first cut of the share lost band overlap
at -40 C, as the note Band overlap lost at -40 C describes.

The second cut (rt l = 120, PTAT share w = 15.2) halved the fixed current
at 125 C, and its relative noise at 1 MHz rose over the 5e-16 /Hz allowed
to each current into the oscillator: 5.4e-16 /Hz at sf_hot and 6.2e-16 /Hz
at ff, 125 C and 1.71 V, against 1.7e-16 /Hz at sf_hot before (bench
transconductor). The PTAT share is now w = 11.4 and rt l = 124.5, which
leaves the reference at -40 C where it was and raises it by a fifth at
125 C. The same bench then gives 4.2e-16 and 4.7e-16 /Hz.

The price of the fix, against the same benches at 3a68599:

* The oscillator noise bench on the drawn oscillator (``signoff sim
  signoff/pll.toml oscillator_noise`` at e0177d9) gives 8.15 ps at tt and
  12.13 ps at ss_hot, against 8.23 and 12.20 ps, with the swing gain
  unchanged (0.78 and 1.41).
* The bias takes 0.76 mW at tt against 0.71 mW. At 600 MHz at tt, bias,
  transconductor, oscillator, buffer and prescaler draw 13.21 mW against
  13.29 mW (a scratch copy of the tuning deck), because the oscillator's
  current at the lock point does not change.
