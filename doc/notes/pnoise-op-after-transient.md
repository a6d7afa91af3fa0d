# Open-loop tank impedance wrong after a transient

The pnoise bench first read a tank impedance of about 14 ohm with no resonance
between 4.5 and 6 GHz, so the measurement refused it.

Cause: the deck runs the vtune search as transients first. An `op` that follows a
transient in the same control block starts from the transient's last state and
settled to a wrong operating point for the open-loop copy. The same `op` after a
`reset` gives Rp near 200 ohm and a resonance at 5.22 GHz.

Fix: `reset` before `op`, `ac` and `noise`.

Runs: `make sim BENCH=pnoise CORNER=tt`.
