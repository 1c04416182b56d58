Register defaults outside the rows at sf_hot
============================================

The model bench at 49af5cb over five corners (``signoff sim
signoff/pll.toml model --corner tt,ss_hot,ff_cold,fs_cold,sf_hot``) met
every row except two at sf_hot: bandwidth_high 3.18 MHz at N = 14 in
band 3 (limit 3 MHz) and phase_margin 50.1 degrees at N = 12 in band 2
(limit 55 degrees). The defaults were then icode 2 at N = 10 and icode 3
at the other ratios, alpha 5/16 at N = 10, 14 and 16 and 4/16 at N = 8
and 12, chosen over tt, ss_hot and ff_cold.

Cause: the oscillator's reference now follows the NMOS pair's threshold,
and at sf (fast NMOS, slow PMOS), 1.89 V and 125 C the integral pump's
current at every icode is about 45 % above tt. The integral zero moved up
toward the crossover, which cut the phase margin and raised the
bandwidth. registers.choose had seen only the three signed corners, and
its 2.8 MHz and 55 degree bounds left no room for a corner it had not seen.

With all five sets, every pair that met the bandwidth bound and 55 degrees
has icode 0 to 2, and none of those settled within the lock detector's 64
counted cycles at fs_cold, where the integral current is lowest (2.9 uA
at icode 1). The fastest at N = 14 took 102 cycles.

Fix: LOCK_CYCLES in the logic's package is 128 and the lock detector's
counter is sized from it; registers.choose takes all five corner sets and
a 58 degree design target; the defaults are icode 1 at every ratio, alpha
4/16 at N = 8 and 10 and 5/16 at N = 12 to 16 (Loop model, Register
defaults). The longer count costs 64 reference cycles (1.7 us) of cold
lock against a 40 us row.
