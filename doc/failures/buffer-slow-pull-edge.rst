Buffer duty cycle pulled high by the slow pull path
===================================================

The first cut of pll_buffer had equal push and pull devices on the
switching node, a 100 uA tail and minimum-length NMOS mirrors. The first
version of the buffer bench drove it from a 0.5 V pulse pair behind
300 ohm with 60 ps edges. Run at tt (``signoff sim`` on a scratch
configuration, bench buffer), it gave a duty cycle of 53.0 % at 600 MHz,
51.7 % at 300 MHz and 53.9 % at 800 MHz, and 53.4 % at 600 MHz at ss_hot.
Ten mismatch samples of a later variant at tt spread from 47.6 to 51.4 %.

Cause: the falling edge of the switching node is made by a PMOS copy, an
NMOS diode and the pull device, one mirror more than the rising edge. Each
diode turns off with a current that decays roughly as 1/t, so the pull
device still sinks 10 to 30 uA while the push device charges the node and
the other way round. The falling edge lagged the rising edge by about
50 ps at every frequency. The ramp on the switching node took about 150 ps
to reach the gate threshold, so the duty cycle moved 1 % for every 10 % of
push or pull current, and the 0.15 um NMOS mirror set most of the spread.

Resistors from the PMOS diode nodes to vss, meant to keep every diode
conducting, left the duty cycle where it was and cost 30 to 170 uA in
standby, so they were dropped.

Fix: the tail went to 200 uA, the push and copy devices to 1.5 times the
loads, the NMOS mirror to l=0.3 at twice the width, and the pull device to
about twice the strength of the push device to balance the extra mirror.
With the pulse pair, the standard deviation over ten samples at tt fell
from 1.2 to 0.6 %. Behind the real oscillator the duty cycle now stays
within 0.9 % of 50 % at all three corners, in every band, from 300 to
800 MHz.
