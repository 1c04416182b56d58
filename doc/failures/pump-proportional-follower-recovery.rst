Proportional dummy follower recovery
====================================

With the real transconductor and the running oscillator, the first version
of the new proportional_pump bench stepped the alpha code every 57 ns inside
one run. After each code change the dummy node fell 160 to 290 mV under out
and came back over about 50 ns with an overshoot to +400 mV, and a lone 2 ns
pulse swung it by 1.39 V peak to peak at tt. Every pulse measured in that
settling came out wrong, up to a mismatch of 170 %.

Cause: a code change or a lone pulse leaves the dummy with the whole pump
current for a while. The follower's second stage sources only an eighth of the
pump current, so it slews at about 30 mV/ns, saturates its first stage and
overshoots on the way back.

Fix: none in the pump yet. In lock up and dn overlap and the dummy moves by
millivolts, so the pump bench is not affected. The proportional_pump bench
runs each alpha code and window point from its own operating point, with the
lone pulses 22 ns apart. Four times the dummy capacitance (2 pF) cut the 2 ns
swing to 0.57 V but raised the mismatch at mid window from 0.1 to 6.1 %, so it
was not kept. The swing is still printed as dummy_swing_mv.
