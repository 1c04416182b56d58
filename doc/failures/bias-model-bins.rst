Device sizes outside the model bins
===================================

Three sizes failed in the kit models.

The start-up pull-up was first a pfet_01v8 of 0.42/20 um. A temperature
sweep at ss with high resistors stopped with a fatal BSIM parameter check
(Pclm = -0.001 is not positive) for that bin. The pull-up is now 0.42/8 um,
which is checked at every corner and crossing.

The filter capacitor was first a pfet_01v8_lvt of 40/40 um, and the steering
switches were pfet_01v8_lvt at l = 0.15 um. Both stopped with "could not
find a valid modelname". The lvt pmos has bins from l = 0.35 um to about
20 um, so the capacitor is eight 10/10 um fingers and the switches use
l = 0.35 um.
