Proportional mismatch from the lvt source mirror
================================================

The first proportional pump used pfet_01v8_lvt for its source mirror (20/1
and 80/1 um). Ten mismatch samples of the proportional_pump bench at tt
(signoff sim with --samples 10) gave a charge mismatch of 0.5 to 9.5 %, and
the dc source and sink currents differed by 0.5 to 4.9 %.

Cause: the kit gives pfet_01v8_lvt a threshold matching constant of
10.9 mV um against 5.9 mV um for pfet_01v8, and the small mirror diode set
most of the spread. The charge mismatch was about twice the dc mismatch,
which is covered in the note on the dummy offset.

Fix: the mirror is pfet_01v8, 39.2/2 um into 160/2 um, and the feed legs
have three times their first area. Thirty seeded dc samples at tt, run by hand,
gave a dc mismatch of 0.9 % (one sigma) against 2.3 % before. The
regular-Vt mirror needs about 1.3 V of vsg, which leaves the feed legs
0.5 V of drain voltage at tt.
