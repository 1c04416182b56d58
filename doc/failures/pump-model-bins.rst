Current DAC steps out of order
==============================

The first integral pump gave 2.8 uA at icode 0 and 11.1 uA at icode 3,
and icode 4 (10.8 uA) came out below icode 3. This was seen in the
integral_pump bench at tt, run by hand with ngspice on a copy of the deck
that signoff sim writes.

Cause: the kit models are binned by total width. The legs of 1 and 2 um sat
in other bins than the 5 um reference, although all of them were made of
1 um fingers, so the 2 uA and 4 uA legs ran 38 % high. An operating-point
check of 1/2 um to 48/2 um devices at the same bias showed the same step
between the bins, and a single 4 um finger ran 6 % under an 8 um pair. The
first proportional pump had the same fault in its 4 um feed leg.

Fix: every ratioed device is built from one finger and has a total width of
at least 7 um, which keeps all of them in the widest bin. The integral pump
uses 7/5 um fingers of 2 uA and the proportional pump 8/3 um fingers. The
integral_pump bench at tt then gives 2.06 to 16.32 uA in steps of 2.04 to
2.05 uA.
