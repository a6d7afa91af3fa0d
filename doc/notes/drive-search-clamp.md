# Drive search stopped by ngspice at a tuning clamp

At ss, 1.26 V, 85 C with bcs passives, the drive search drove vtune to its 0.1 V
clamp twice, where band 1 still ran at 5.898 GHz. The next secant step divided by
zero, ngspice stopped the run with an error, and no record was left for the
measurement.

Cause: two runs at the same clamped vtune leave the secant with no slope.

Fix: the drive and pnoise searches stop once the next vtune equals the one just
run, so the last run stays the record and the measurement reports the frequency
it missed. The row now reads as not measured, with the frequency, instead of an
ngspice error.

Runs: `signoff sim benches/crossings.toml drive --corner ssb_hot`, schematic with
the tanks re-centred for the extracted core.
