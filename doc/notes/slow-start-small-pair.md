# Start-up too slow with a 64 um pair

With 64 um pairs (L = 0.13 um) and a gate winding ratio of 0.63, the oscillator
at the bottom of the low range was still growing after 20 ns at tt (envelope
growth about 0.2 per ns).

Cause: at 1.6 mA per device the 64 um pair sits near strong inversion, gm/Id about
8.5, so the small-signal loop gain was near 1.1. Loop gain at a set swing depends
on gm/Id and the gate ratio only, so more current would not help within the
device voltage limits.

Fix: 192 um pairs, gm/Id near 13. The growth rate rose to about 1.5 per ns and t90
is 4 to 5 ns at tt, 5.1 ns at slow. The extra gate capacitance is counted in the
tank.

Runs: exploration decks outside the project; startup bench in `signoff run`.
