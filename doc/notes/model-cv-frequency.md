# C-V sweeps at 100 MHz read the tank 2 % high

With the C-V sweeps run as `.ac` at 100 MHz, the model ran about 2 % low
even after the pair law was mended. Driving the held core's drains and gates
with a 5.3 GHz sine showed the drains' effective capacitance 24 fF lower on
the transistors than on the model, while the 100 MHz sweeps of the same nodes
matched within 2 fF.

Cause: the drain node's capacitance changes with frequency between 100 MHz
and 5 GHz. The bank's inner nodes reach swb through 10 kOhm rppd and the
switch junctions, so at low frequency part of their capacitance hangs on the
drain and at 5 GHz it does not (the drain's own capacitance with band 1 is
944 fF at 100 MHz and 919 fF at 5.3 GHz).

Fix: every C-V point is taken at 5.3 GHz, between the two bands; only the
tank's loss is read against a 100 MHz point, to take the pair's output
conductance out of it.

Runs: the held-core sine drive (5.3 GHz, 0.25 V on the drains and 0.17 V on
the gates) against the model, and the model bench at tt, from scratch decks
in the build folder.
