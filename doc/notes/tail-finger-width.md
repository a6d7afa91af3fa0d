# Tail units redrawn in single wide fingers broke the mirror ratio

To cut the extracted netlist, we redrew each 30u/2u tail unit as one 30 um
finger (ng=1) instead of three 10 um fingers, with the en switches in 30 um
fingers. DRC and LVS were clean, but the extracted quad bench at tt read 3.0 mA
per core tail against the mirror ratio's 2.5 mA.

Cause: the sg13_lv model's width dependence. At the reference's bias, one
30u/2u finger carries 3.72 times the current of the 9.6u/2u single-finger
diode, where the width ratio is 3.125; three 10 um fingers carry 3.12 times.
Width per finger, not total width, sets the current density.

Fix: the tail units stay in 10 um fingers, the reference's own finger shape,
and the cell is drawn as before. The extracted core keeps 256 transistor
instances.

Runs: a one-device `op` deck at tt (30u/2u with ng=1 and ng=3 beside the
9.6u/2u diode at 100 uA); the quad bench at tt on the extracted core.
