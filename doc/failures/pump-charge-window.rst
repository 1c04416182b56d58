Charge window shorter than the follower recovery
================================================

After the two-stage follower went in, the proportional_pump bench at tt
gave a skew of 17 ps, and the charge of each pulse changed with the
follower sizes by more than the dc currents did.

Cause: an isolated pulse moves the dummy node by 50 to 90 mV, and the
follower input pair couples part of that swing back into out through the
gate capacitance of the device on out. The current tail this leaves lasts
several nanoseconds, while the bench integrated over 10 ns and took the
skew as the charge centroid of the first nanosecond, so part of the tail
fell in and part fell out.

Fix: the bench integrates each pulse over the whole 25 ns to the next
event, so the coupled charge returns inside the window, and it takes the
skew from the midpoints of the intervals in which each current exceeds half
of its dc value. The same run then gave a skew of -4.9 ps.
