# Open-loop copy resonated off the carrier

The pnoise bench read Rp, the loaded Q and the noise factor from an open-loop
copy held at the oscillator's own vtune. On the schematic that copy resonated
0.29 % above the carrier at slow (5.2621 against 5.2467 GHz at 0.524 V) and
0.57 % above it at tt (5.2818 against 5.2521 GHz at 0.323 V), so the Leeson
estimate was read from a tank at another frequency.

Cause: two errors of opposite sign. The copy lacked the top's wire loads, about
25 fF on each tank node. Its varactors sit at the operating point, on the steep
part of the inversion-mode C-V curve, while the oscillating tank sees the
capacitance averaged over the swing, so the two meet at different vtune. With
the wire loads added and vtune still shared, the copy resonated 0.84 % below
the carrier at slow and 0.47 % below it at tt.

Fix: the copy carries the top's routes (the tobquad_routes subcircuit, with the
estimated loads on the tank, gate, S2 and tail routes) and has its own vtune
source. After the carrier search, a second secant
search (clamped to 0.1 to 1.1 V, at most eight `.ac` sweeps) moves that vtune
until the copy's resonance, where Im Z falls through zero, is within 0.002 %
of the carrier. The measurement prints f_open_ghz and refuses a resonance more
than 0.1 % off the carrier of the record. The search lands within 0.003 % of it
(0.585 V at slow, 0.470 V at tt), and the record's last 20 cycles sit up to
0.003 % from the cycles the deck times while vtune still settles.

Runs: `signoff sim signoff/tobquad.toml pnoise --corner slow --schematic` and
the same at tt, with the copy's first `.ac` sweeps repeated without the wire
loads.
