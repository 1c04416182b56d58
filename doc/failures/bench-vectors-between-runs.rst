Bench vectors lost between runs
===============================

The first standby exit deck ran a tuning search, a lock-like run, a
standby run and the exit run in one ngspice session. Run at tt through
``signoff sim``, it printed a vctrl change across standby of -684 mV and
an exit frequency of 459 MHz, because the exit run had started with vctrl
at 0 V. The log held ``Error: &stop: no such vector`` and a failed measure
of the vctrl at the end of the lock-like run.

Cause: ngspice puts a vector made by ``let`` into the plot that is current
at that moment. A vector made after one ``tran`` belongs to that run's
plot, and the next ``tran`` makes a new current plot in which it is no
longer found, while vectors made before the first run sit in the constant
plot and stay visible. ``destroy all`` removes those too.

Fix: every vector that one run hands to a later one (times, control
voltages, figures) is made in the constant plot before the first run, and
the decks never destroy plots. The duty bench follows the same rule.
