# Main job judged outside the bands

The quad bench ran both ranges at vtune 0.6 V, which gave 5.03 and 5.41 GHz at tt,
below both bands, so function, power and device voltage were read off-band.

Cause: the inversion-mode varactors do most of their tuning in the top 0.4 V of
vtune, so mid-range vtune is not mid-band.

Fix: quad runs each band at the vtune of its centre at tt, held as two named
parameters at the top of the deck. On the schematic with the saturated tails
they were 0.812 and 0.885 V (5.245 and 5.789 GHz). They move whenever the tanks
are re-centred, and the mismatch bench's fixed vtune moves with band 0's.
On the extracted core after re-centring they are 0.772 and 0.860 V (5.25 and
5.79 GHz), found from two quad runs bracketing each.

Runs: `signoff sim signoff/tobquad.toml quad --corner tt`, schematic, then the
extracted core.
