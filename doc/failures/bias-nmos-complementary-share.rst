Complementary share from an nmos vgs was nearly flat
====================================================

The second attempt applied the vgs of an nfet_01v8, biased by a copy of the
constant-gm current, across a resistor. In a scratch deck run by hand at tt
with a temperature sweep, that share went from 22.8 uA at -40 C to 22.4 uA
at 125 C, so it could not cancel the rise of the constant-gm share.

Cause: the bias current of the nmos rises with temperature and lifts its
overdrive, which offsets most of the threshold drift. Its vgs also moved by
only 2.5 % between the ss and tt corners, so it did nothing for the high
resistors that come with ss.

Fix: the share uses the vsg of a wide pfet_01v8_lvt (mpa) held near
threshold. At 5 uA it falls from 0.71 V to 0.45 V over -40 to 125 C and
moves by +14 % at ss and -14 % at ff, so it both flattens the sum and
offsets the resistor corner that comes with each process corner.
