# Model returned the varactors' charge to ground

With a charge-based pair law and the tank loss against vtune, the model's
swing matched the transistors' within 3 % at fast, yet the top of the high
range still read 0.83 % low (runs/attempts/model_5.md).

Cause: the varactors' sources and drains sit on vtune, which the pin feeds
through 10 kohm, so their channel charge flows in and out of vtune. In the
transistor top vtune rose 10 to 25 mV within 5 ns of the kick at the top of
tuning, where the curve is steepest, and in a run with one tank driven it
carried a 2f ripple of about 90 mV peak to peak (in the quadrature top the two
tanks' 2f currents cancel). The model put the whole drain charge, varactors
included, between the drain and vss, so its vtune never moved.

Fix: the drain sweep reads the current in the vtune source too, which splits
the drain's charge into the part that returns through vtune (85 fF per drain
at the top of tuning to 520 fF at the bottom, at fast) and the rest. The model
carries the first between each drain and vtune and the second between the
drain and vss, and vtune gets its remaining capacitance (junctions and wiring)
from an `.ac` point on vtune. With the same fit, a held core whose single
driven drain and vtune are fed as at the pin reads within 0.3 % of the
transistors' capacitance at vtune 1.0 V (it read 4 % high before).

Runs: scratch decks of the transistor and model tops at fast and tt, band 1,
vtune 1.0 and 1.1 V, with vtune saved; the block check at fast with vtune
held and with it fed through 10 kohm.
