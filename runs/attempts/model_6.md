# Model attempt 6: varactor charge through vtune, multi-start law fit

Run: `signoff sim signoff/tobquad.toml model --corner tt,slow,fast`
(2026-12-24), on the same circuit as attempt 5. This is the model as
committed.

Model: as attempt 5, with the windows and weights unchanged, and:

- the law fitted by Levenberg-Marquardt from twelve starting points, the best
  kept;
- the drain sweep reads the part of the drain's charge that returns through
  vtune; the model puts that part (a constant and twelve tanh steps in u)
  between each drain and vtune and the rest between the drain and vss;
- vtune's own capacitance beyond the channels (junctions and wiring), a
  quadratic in vtune, from an `.ac` point on vtune at each vtune of the
  sweep;
- the block check feeds vtune through 10 kohm as the pin does.

| corner | freq_err_pct | worst point | swing, model / transistors | pair law rms | check C, G |
|---|---|---|---|---|---|
| tt | 0.604 %, missed | band 1, 1.1 V | 1.02 to 1.04 | 1.8 % | 0.28 %, 1.9 % |
| slow | 0.519 %, missed | band 1, 1.1 V | 1.02 to 1.03 | 6.4 % | 0.26 %, 4.6 % |
| fast | 0.688 %, missed | band 1, 1.1 V | 1.03 to 1.04 | 1.5 % | 0.14 %, 1.5 % |

Every error is negative: -0.10 to -0.33 % at the bottom and middle of tuning
and -0.26 to -0.69 % at the top. The block check rows are met at every corner
(C within 1 %, G within 5 %).

Reading the difference at a point the row does not judge (band 1, vtune
1.0 V, tt), where the model runs 0.69 % low:

- With the transistor top's own waveforms imposed on every port of the held
  core (drains, gates, S2 ends, tail taps and vtune), the model's drain
  currents read 0.5 to 0.8 % more capacitance than the transistors' and the
  gate and source currents agree within 1.5 fF. On a single driven drain the
  model reads 0.2 % less capacitance at 20 mV and 0.25 to 0.3 % more at 0.4
  to 0.8 V peak to peak: its capacitance rises faster with the swing.
- The model's swing is 3 to 4 % larger than the transistors' at every point,
  and at the top of tuning, where the drains reach the varactors'
  inversion, that adds about as much capacitance again.

Tried and withdrawn while reading those checks, before any judged run: a
series R-C branch on the tail taps for the units behind the en switch (it
left I and Q unequal in the model top by 5 %), and pair charges as
polynomials in vgs and vds over a wider vds grid (2.5 fF rms against 3.7 fF,
with no change in either check).
