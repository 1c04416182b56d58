First comparison after standby came one oscillator period early
===============================================================

With the counter reset into the state just after the fb rise and the
prescaler released into its usual toggle, the standby exit bench at tt
(``signoff sim signoff/pll.toml standby_exit --corner tt``, schematic)
put the first fb rise 2138 ps ahead of the reference edge that the detector
compared it with, 1.3 oscillator periods at 600 MHz. The dn pulse lasted
2.3 ns.

Cause: the prescaler output rose on the first oscillator edge after
div_reset fell, so the counter's Mth clock, and with it the first fb rise,
came on the (N - 1)th oscillator edge. The release itself fell about 0.3 ns
after a reference edge in that bench and the next reference edge followed N
oscillator periods later, so fb arrived between one and two oscillator
periods early, less the divider's own delay of some 0.5 ns.

Fix: the prescaler is held with its output high in reset. A pmos in series
with its input stage and two small pull-downs (on n1 and qb) replace the
two reset devices, so it has 14 MOSFETs and draws no current in reset
whether its clock runs or not. After release the output falls on the first
oscillator edge and rises on the second, and the first fb rise comes on the
Nth edge. Because the counter's clock is then high in reset, its reset
devices moved from the slave latches to the closed master latches. The same
bench then gave about -0.85 ns at tt (block bench records, Standby exit).
The residue depends on where the release falls in the oscillator cycle and
spans one oscillator period, which the logic cannot remove, because it
knows only reference edges.
