Lock flag before the loop had settled at N = 10
===============================================

With the corner sets that the characterisation decks first wrote (``make
corner-cases``, model with schematic parameters), case cold_lock_n10 of
the logic bench (``signoff sim signoff/pll.toml logic``) failed: the lock
flag rose with the output at 375.626 MHz, 0.17 % above 10 fref, against
the case's 0.1 %. The register defaults were then alpha 4/16 and icode 1
at N = 10, chosen on the interim straight-line corner sets.

Cause: at tt the band search keeps band 1 for N = 10, which runs 15.8 %
below 375 MHz at the middle preset, and at icode 1 the integral zero sits
low enough that the pull-in has a slow tail. The per-cycle loop model
(model/cycle_loop.py) at tt put the output within 0.1 % only 88 reference
cycles after the search, and the lock detector can flag after 64 cycles of
good Gray increments, which a 0.17 % error cannot spoil (it moves the
divided edge about 45 ps a cycle). The choice of defaults looked at
bandwidth and phase margin only.

The same corner sets also refused alpha 5/16 at N = 16, because the rule
that bounds alpha Kinc/Kavg at 0.30 was applied to every band that serves
the ratio, and band 1 at ff_cold gave 0.304. Band 1 serves N = 16 at
ff_cold only under a band override; the search keeps band 2 there (0.290).

Fix: registers.choose keeps only pairs that bring the output within 0.1 %
of N fref, from the middle preset in the band that the search keeps,
within LOCK_CYCLES of the logic's package at every corner, and bounds alpha
Kinc/Kavg in the band that the search keeps. The bandwidth and phase-margin
bounds still hold every pair in every serving band. The defaults became
icode 3 at N = 8 and 16, icode 2 at N = 10, 12 and 14, alpha 5/16 at
N = 16 and 4/16 elsewhere. The pump and standby-exit decks moved to icode 3
with them.
