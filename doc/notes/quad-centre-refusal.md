# Planted S2 fault went undecided

In the first CI run with the band-centre search, the planted s2_in_phase
fault failed: signoff found no item of the function row that went from pass
to fail. At slow the patched copy's low range reached only 5.1755 GHz with
vtune at its 1.1 V clamp, and the quad measurement refused a record more than
20 MHz off the band centre, so the run gave no lead at all, and a run with no
value cannot show a fault.

Cause: with both S2 windings in phase the tanks lock in phase, at a lower
frequency than in quadrature, and the measurement folded two questions into
one refusal: whether the bench reached its point, and what the function is
there.

Fix: quad prints its distance from the band centre as centre_err_mhz, which a
project row (quad_centre) holds to 20 MHz, and always prints the lead. The
clean design has to meet both rows, and a copy with the fault is judged on its
lead.

Runs: `.ci/run` in a fresh clone (2026-12-24), the tobquad faults check.
