Ripple fit aliasing the oscillator's swing
==========================================

Two runs of the model bench (``signoff sim`` at 01539cc and ``make
corner-cases`` at 72fb25f) gave the supply gain at 1 MHz as 94.6 and
90.2 MHz/V at tt, 63.0 and 80.7 MHz/V at ss_hot and 63.0 and 51.5 MHz/V at
ff_cold. The decks were the same apart from a stop 12 ns later.

Cause: below 4 MHz the gain came from the ripple of the oscillator's input
current and rail in a coarse-step band 0 run, fitted on the wave sampled
at 4096 points. The input current swings about 5.4 uA rms at the
oscillator's own frequency, against a tone of about 0.5 uA, and point
samples alias that swing into the fit. Its result moved with the span.

Fix: the fit is made on the running integral of the wave, which averages
the swing, and a test puts a swing ten times the tone on a randomly
stepped time axis. Refitted, the two spans agree within 0.5 %. The
quasi-static gain at 3 MHz then read 22 % under the fitted edges' at 5 MHz
at ss_hot, more than the fitted gain rises from 5 to 10 MHz there, and
20 % under at sf_hot, so CI now fits clk_out edges from 1 MHz up, and the
quasi-static way is kept for 0.1 and 0.3 MHz, where a run of fitted edges
would take three to ten microseconds.
