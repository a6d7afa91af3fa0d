# Tail array centre too far from a substrate tie (LU.b)

The core's sixteen tail units were drawn as four rows of 10 um fingers inside
one substrate tie ring. KLayout, reading rule LU.b part by part, reported the
n+ diffusion at the middle of the array, at (0, -38.51) and (0, -37.19) in
tobquad_core, as more than 20 um from any tie. signoff's DRC passed, because
the kit's deck flags only a diffusion shape that no part of reaches within
20 um of a tie, and each row reaches the ring near its ends.

Cause: four rows of 10.44 um pitch put the array's middle 21.1 um from the
ring's inner edge, so the diffusion nearest the middle lay 20.9 um from a tie.
Narrower fingers would have shortened the array, but the tail units keep the
bias diode's 10 um finger for the mirror ratio (tail-finger-width.md).

Fix: the rows are drawn as two arrays of two, m = 2 each, whose generated tie
rings meet in one tie across the middle; the en switches are split the same
way. The farthest n+ diffusion is now 10.4 um from a tie. Devices, fingers and
the common-centroid pattern are unchanged; the core is 0.74 um taller.

Runs: `make layout-tobquad_core`, with a KLayout script kept outside the
project that grows the ties (p+ active outside NWell) by 20 um in 0.5 um
octagon steps and subtracts them from the n+ active in PWell: two areas before
the change, none after (2026-12-25). `signoff run signoff/tobquad_core.toml`:
SIGNOFF PASS, I leads Q by 90.03 deg at tt on the extracted core; the CI run of
0538208 gives the same verdicts in every configuration.
