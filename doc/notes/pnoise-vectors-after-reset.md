# pnoise search state lost between analyses

The first run of the pnoise bench with the pushing runs and the open-loop
search ended with ngspice errors (`&iref_set: no such variable`, `Wrong format
in line 'alterparam open_tune_level='`). The second pushing run stayed at
100 uA and the open-loop search never moved, so the run was void.

Cause: `let` makes a vector in the current plot. Vectors made before the first
analysis go to the const plot and outlast every analysis and `reset`, but one
first made after a transient vanishes as soon as the next analysis opens a new
plot. The carrier search only worked because its state was made at the top.

Fix: every vector that a later analysis reads (the carrier, the iref step and
the open-loop search state) is made at the top of the control block, before
the first analysis.

Runs: `signoff sim signoff/tobquad.toml pnoise --corner slow --schematic`.
