# Stale Magic cells on a second layout run

A second run of the core's layout script in the same folder gave DRC errors on
the pair rows (Cnt.j, Cont on GatPoly over Activ, and pSD.j) where the first run
had been clean, and a later second run wrote a GDS with the tank MIMs missing.

Cause: `load CELL` reads the .mag that the first run saved. For the top cell the
script then drew everything again on top of the old rows, 3 um apart, so gate
contacts landed on diffusion. For a subcell, loading the saved .mag creates its
generator cells as empty cells (their .mag files are never written), and a script
that reuses a generator cell by name then places the empty one.

Fix: `make layout` runs Magic in an emptied folder (build/layout/magic/), so every
cell is drawn from nothing. The scripts also clear their cell after `load`, and
the subcell scripts draw a generator cell again when the cell of that name has
no "parameters" property, which is the mark of an empty stub.

Runs: scratch builds outside the project, compared layer by layer; `make layout`
and `signoff run signoff/tobquad_core.toml --only drc,lvs` afterwards.
