# Tank first tuned 10 % high

The first complete core tuned 5.71 to 6.37 GHz in the low range and 6.26 to 7.10
GHz in the high range at tt, and its swing rose from 0.50 to 0.88 V across them,
taking the drains to 1.65 V.

Cause: the fixed capacitance was too small. The parasitics of the pairs, buffers
and wires are far below the 0.77 pF a 1.2 nH tank needs at 5.25 GHz. With the
coils' constant series R, Rp grows as f squared, so the high end also swung too
far.

Fix: a 0.285 pF MIM across each tank, eight 10u/0.5u varactors per node and a
0.285 pF bank per side. A larger L would need less MIM, whose +/-10 % corner
moves the tank more than the MOS oxide does. We kept 1.2 nH and widened the
tuning to about 3 % margin at each band edge at tt instead, so that the crossings
where the MIM and MOS shifts add can still be covered (not run yet).

Runs: tune bench, `make sim BENCH=tune CORNER=tt` and `signoff run`.
