Standby exit readings rang with the trapezoidal rule at 33 ps
==============================================================

In the fault stage of a whole ``.ci/run`` on a clean clone, the planted
fault with the tracking mirror at half its ratio gave no phase margin at
ff_cold: the model bench's characterisation stopped in the standby exit
deck with "no control voltage for 600 MHz within the window and the run
count". After the band pick, band 2 read 468.4, 672.4, 593.1, 595.5, 596.5,
609.1 and 594.3 MHz at vctrl 0.500, 0.850, 0.726, 0.737, 0.743, 0.748 and
0.734 V, so 5 mV of vctrl moved the reading by 13 MHz and then back.

Cause: the tuning runs took ``tran 33p 85n`` and the lock-like and exit
runs ``tran 30p``, with the trapezoidal rule. A scratch run of the faulted
copy at ff_cold, band 2, vctrl 0.748 V, printing every period, showed the
period alternating between about 599 and 616 MHz from 31 ns on, up to
2.5 % from one cycle to the next. With a 10 ps step the same run settled
to periods alternating between 597.3 and 597.6 MHz (the prescaler's load),
and with 5 ps to 596.9 and 597.3 MHz, so 10 ps reads within 0.06 % of 5 ps.
With 20 ps the periods still wandered by about 1 MHz, and with the gear
method at 33 ps by about 4 MHz. The earlier wander of a few MHz that
the note on the standby exit tuning search puts down to the running divider
may have been the same ringing in part; that was not rerun.

Fix: every run of the deck with the oscillator on takes steps of 10 ps
at most. The faulted copy at ff_cold then met 0.25 % with 599.78 MHz at
vctrl 0.752 V in five runs with the band pick, and ``signoff sim
signoff/pll.toml standby_exit --corner ff_cold`` on the product met it with
599.76 MHz at 0.752 V, also in five. The latter's restart_ns fell from
103.6 to 20.5 ns and its restart_offset_pct from 0.17 to -0.01 %, so the
long ff_cold restart recorded before was the ringing too. The faulted copy
took 401 s of CPU at ff_cold, where the deck at the old steps had taken 273 s.
