# Model tank loss was read at one frequency

The model carried the tank's loss as a conductance across each tank, a
quadratic in vtune for each band, read from the drain's own conductance at
5.3 GHz and vd = vdd less its 100 MHz value. The judged points run from
4.9 to 6.0 GHz, so the loss was right at one frequency only.

Cause: on the extracted core the drain's loss is series loss. Read at 4.9,
5.55 and 6.2 GHz, the conductance beyond its flat part (the pair's output
conductance) rises as the square of frequency to within 0.1 uS at the middle
frequency, at every vd, vtune, band and gate level. It splits into three parts:

- the varactors, 0.31 ohm per drain behind their capacitance, nearly the same
  at every vtune and in both bands, so the loss follows the varactors' C-V
  (at tt 86 fF of varactor at the top of tuning, 490 fF at the bottom);
- the bank, about 14 ohm behind cbank_on across the tank and 5.6 ohm behind
  cbank_gnd to ground, with band 0 only (with the switch off the bank adds
  under 0.2 uS);
- the rest of the node, 0.24 ohm behind cd0 at tt.

Fix: the drain sweep runs at the three frequencies and at three levels of the
pair's gate (vdd and vdd +/- 0.2 V). The model puts each resistance in series
with the capacitance it belongs to, so the total capacitance does not change
and the loss follows frequency and the varactors' swing as on the
transistors. Held on the same sources, the model's tank conductance,
(G_pp - G_pn) / 2 less its flat part, matches the transistors' within 2 uS
at both frequencies in both bands at every corner (at tt, for example, 166.5
against 166.9 uS at 4.9 GHz, band 0, vtune 0.6 V).

The series loss is small beside the pairs' output conductance (about 1.46 mS
per drain at the operating point at tt). Against the previous fit at tt the
model's frequency moved by under 0.05 % and its swing by under 0.6 % at vtune
0.35, 0.85 and 1.0 V in both bands. With the pair law of that time the model
still ran low and swung high at every corner (frequency -0.11 to -0.72 %,
swing 1.6 to 3.8 % high, worst in band 1 near the top of tuning), so that
error did not come from the loss. The pair's charge relation took most of it
(doc/notes/model-weak-inversion-charge.md).

Runs: the held core's drain sweep at tt, slow and fast, a model held core on the
same sources, and transients of both tops at vtune 0.35, 0.85 and 1.0 V in
each band, from scratch decks outside the worktree.
