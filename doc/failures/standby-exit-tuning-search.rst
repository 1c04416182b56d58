Standby exit tuning search wandered at ff_cold
==============================================

The standby exit bench finds vctrl for 600 MHz with tuning runs before its
lock-like run. With the counter released at 40 or 52 ns and the frequency
read over eight periods from 45 or 60 ns, the search at ff_cold
(``signoff sim signoff/pll.toml standby_exit --corner ff_cold``, schematic)
ran out of its six runs twice. Band 2 read 591.9, 593.96 and 621.6 MHz at
vctrl 0.723, 0.736 and 0.772 V, and at tt a later version read 598.1,
602.2 and 598.1 MHz while it stepped across the target.

Cause: once the prescaler and counter run, the oscillator speeds up by
about 0.4 % over the next 90 ns (scratch runs of the same deck at tt, with
the counter released at 40 ns and at 112 ns). A release shortly before the
reading window put part of that drift into each reading, so the readings
wandered by a few MHz, and a secant through the last two runs turned that
into large wrong steps.

Fix: the tuning runs release the counter at 2 ns with the oscillator, so
the drift is mostly over by the window from 60 ns, and every step uses the
slope of the secant through the window bottom and middle. The search then
met 0.25 % in four runs at tt, three at ss_hot and six at ff_cold (one
of them to pick the band). The duty bench, whose prescaler runs from the
start, steps along the same fixed secant. Where the drift comes from was not
traced. The bias block feeds both the buffer and the oscillator's fixed
current, which would make one path.

It failed again at ff_cold in a whole sign-off run of .ci/run, inside the
model bench's characterisation: the run after the band pick read 724.5 MHz
in band 3, then band 2 read 467.8, 675.2, 591.7, 596.6 and 598.0 MHz, each
step along the fixed secant falling short on the bent curve, and the six
runs ran out 0.33 % from 600 MHz. The deck now steps along the secant
through the window middle and the last run once the two lie 50 mV apart or
more, which follows the bend and is still too wide for a few MHz of
reading wander to turn, and allows eight runs. ``signoff sim
signoff/pll.toml standby_exit --corner ff_cold`` then met 0.25 % with
599.65 MHz at vctrl 0.744 V in band 2, in six runs with the band pick.

A later failure, in the note on standby exit readings that rang with the
trapezoidal rule at 33 ps, showed the period alternating by up to 2.5 %
at the deck's old time step; the deck now steps at 10 ps at most.
