Integral pump mismatch over its budget in one ff_cold sample
============================================================

Ten mismatch samples of the integral_pump bench (signoff sim with
``--samples 10`` at e138156) gave a worst up to down mismatch of 6.01 % at
ff_cold (sample 7, at the top tap of 1.26 V) and 4.85 % at fs_cold
(sample 7). The architecture's budget is 5 % for the worst sample at the
window top. The nominal figures, which the row integral_mismatch judges, are
2.64 and 2.14 %.

Cause: the up source, the sink feed and their common diode are 32/4 um
pfet_01v8 at 0.07 uA/um at icode 0, in weak inversion, where a threshold
difference moves the current most. The samples spread the mismatch at the
top of the window with a sigma of 1.58 % at ff_cold, on top of the nominal
2.6 %.

Fix: not done. Four times the gate area on the pfet mirror (64/8 um) would
halve the spread, at the cost of about four times the capacitance on pbias
and a slower settling after an icode change. The pump bench's rows, which
carry the mismatch through to the spur and static phase error, are met at
ten samples at tt, ss_hot, ff_cold and sf_hot.
