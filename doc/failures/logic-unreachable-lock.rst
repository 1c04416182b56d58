Lock is shown beyond the band's reach
=====================================

In the logic bench case unreachable_target_flags (tt parameter set with
every band scaled to 0.6, N = 16) the calibration failure flag was set as
intended, but the locked flag then rose about 64 cycles after the counter
release and stayed high for the rest of the run.

Cause: band 3 tops out at 570 MHz there. With vctrl at the rail the loop
settles with fb 5.96 ns late, and the proportional pump's pulse of that
length each cycle advances the oscillator enough to keep 600 MHz on
average (the same bench case, with the errors printed from the model). The
count then matches the reference, and the lock detector, which sees counts
only, declares lock.

Why it stays: the logic has no view of the phase. The case checks the
calibration failure flag, which holds for the whole run, and the Logic
section of the architecture states that the flag must be read with the
lock status.
