Loop bench without a parameter set after the pulse points came in
=================================================================

``signoff sim signoff/pll.toml loop --corner ss_hot`` at 63db7cb ran its
transistor loop and then stopped before the comparison with the model:
the parameter set refused the keyword pulse_vctrl_v.

Cause: the proportional pump deck's parser returns the vctrl of its three
pulse points beside the pulse ratios, and characterisation moves it to the
set's notes before it builds the set. The loop bench built its own set
from the same decks and passed every value through. The two branches that
brought the pulse points and the loop bench's own characterisation were
merged without a run of the loop bench between them.

Fix: both build the set with one function, characterise.assemble, and a
test builds the loop bench's set from canned deck logs.
