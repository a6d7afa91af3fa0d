# Model attempt 5: charge-based pair law, loss against vtune

Run: `signoff sim signoff/tobquad.toml model --corner tt,slow,fast`
(2026-12-24), on the circuit with the enable dummies, the buffer's switch above
its tail and the coupling routes' inductance, every cell extracted.

Model: each pair device a charge-based law in its terminal voltages against
vss (inversion levels at the source and drain ends from the pinch-off voltage
with barrier lowering, mobility and velocity terms, channel-length
modulation), odd in vds. It was fitted in absolute error over a window set
before this run from the swing: vgs within 0.3 V of the operating point,
within 0.2 V of the line vds - vds0 = -(vgs - vgs0) / 0.63 that the
cross-coupled gates trace, every vds of the sweeps from 0.02 V, currents up to
twice the tail's. The tank loss is a quadratic in vtune for each band from
the drain sweep's conductance. The fit started from one point. A block check
of the held core under imposed sinusoids (vtune held) ran beside it.

| corner | freq_err_pct | worst point | swing, model / transistors | pair law rms | check C, G |
|---|---|---|---|---|---|
| tt | 0.453 % | band 1, 1.1 V | 0.98 to 1.02 | 3.2 % | 0.16 %, 4.0 % |
| slow | 0.642 % | band 1, 0.6 V | 0.84 to 0.93 | 17.3 % | 0.41 %, 15.4 % |
| fast | 0.833 % | band 1, 1.1 V | 1.02 to 1.03 | 1.7 % | 0.13 %, 0.77 % |

Every error is negative, and it grows towards the top of tuning.

- At slow the law's fit stopped in a poor minimum from its one starting
  point (17 % rms), so the model's swing was 7 to 16 % low. The fit now starts
  from twelve points and keeps the best (6.4 % rms at slow on the same data).
- At fast the swing matched, yet the top of tuning read 0.83 % low. In the
  transistor top the varactors' channels return their charge through vtune,
  which the pin feeds through 10 kohm: vtune rose 10 to 25 mV within 5 ns and
  carried a 2f ripple of about 90 mV peak to peak, while the model returned
  that charge to vss and left vtune still. The drain sweep now reads the part
  of the drain's charge that returns through vtune, the model puts that part
  between the drain and vtune, and vtune gets its own remaining capacitance;
  the block check feeds vtune as the pin does.

This attempt is not the model as committed.
