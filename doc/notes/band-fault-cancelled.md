# Band-swap fault patch cancelled itself

The first patch for the band-swap fault swapped sw and swb in the port list of
tobquad_bias and swapped the two pin labels in the layout script. Planted in a
copy, the model bench at tt read exactly the clean figures (0.419 %, the
transistors still in their own range).

Cause: the top joins the bias by position. The swapped port list renamed the
ports, and the swapped labels renamed the nets behind them, so the first
inverter's output still reached the top's sw.

Fix: the patch swaps the inverters' outputs inside the schematic (the first
band inverter drives swb, the second drives sw) and the layout's labels, and
leaves the port list alone. Planted again, the model bench at tt read 7.94 %,
with the transistors in the other range.

Runs: `signoff sim signoff/tobquad.toml model --corner tt` in a patched copy
of the project, before and after the change.
