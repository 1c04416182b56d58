Hand runs disagreed with signoff sim
====================================

A copy of a sign-off run deck, run by hand in ngspice, gave an overlap of
145 ps and a complement skew of 25.7 ps at ff_cold, where signoff sim gave
160 and 8.8 ps for the same netlist and models.

Cause: signoff sim starts ngspice with its own start-up file, which sets
ngbehavior=hsa. The hand runs had none, and the compatibility mode changes
how the kit models are read.

Fix: hand runs point SPICE_USERINIT_DIR at a folder whose .spiceinit holds
the same settings (num_threads, ng_nomodcheck, norefvalue, numdgt and
ngbehavior=hsa). They now agree with signoff sim to the printed digit, and
the receiver and output sizes were checked again under it.
