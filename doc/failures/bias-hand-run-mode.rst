Hand runs disagreed with signoff sim
====================================

The complementary weight was first tuned in scratch decks run by hand. They
gave an iref_osc flat to 0.4 % from -40 to 125 C at tt, and 25.2 uA in the
bias bench deck. The same deck under signoff sim at tt gave 24.3 uA, and
a hand sweep repeated with the sign-off settings showed a 6 % rise over
temperature.

Cause: signoff sim starts ngspice with its own start-up file, which sets
ngbehavior=hsa. The hand runs used the default behaviour, under which the
kit models give different currents (only the sign-off runs report an
option scale of 1e-6 while loading them).

Fix: hand runs use a start-up file with the same settings as signoff sim
(num_threads, ng_nomodcheck, norefvalue, numdgt and ngbehavior=hsa). The
weights were tuned again under it, and the bench figures come from
signoff sim.
