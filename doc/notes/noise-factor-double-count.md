# Noise factor counted the tank's loss noise twice

The first pnoise measurement took the `.noise` output across the open-loop tank,
turned it into a current through Rp, and used it as the device noise in
F = 1 + i^2/(4kT/Rp). That output already holds the tank's own loss noise, so a
noiseless set of devices would have read F = 2, about 3 dB pessimistic.

Fix: F is the total noise current density over 4kT/Rp, and a total below the
tank's own loss noise is refused as a broken sweep. Found by reading the
definition against the deck before the first pnoise run; the unit tests check
F = 1 for the tank's noise alone and F = 2 for device noise equal to it.
