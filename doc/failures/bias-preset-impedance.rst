Preset ladder above 2 kohm at ss_hot
====================================

The first preset ladder was 8.9 kohm from vdd to vss. The bias bench gave
preset_mid_kohm of 2.19 at tt and 2.62 at ss_hot.

Cause: the middle tap sees a quarter of the ladder, and high resistors add
14 %.

Fix: the ladder is 5.9 kohm in all. The middle tap is now 1.47 kohm at tt
and 1.76 kohm at ss_hot. The cost is about 0.55 mW at tt.
