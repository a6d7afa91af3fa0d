# Model attempt 4: per-device law over the swing

Run: `signoff sim signoff/tobquad.toml model --corner tt,slow,fast`
(2026-12-23). This is the model as committed.

Model: as attempt 3, with the current law fitted unweighted over the swing
(vgs from 0.2 V below to 0.26 V above the operating point, vds 0.2 to 0.8 V),
9 to 13 % rms of the operating current.

| corner | freq_err_pct | worst point | swing, model / transistors |
|---|---|---|---|
| tt | 0.419 % | band 1, 1.1 V | 1.04 to 1.06 |
| slow | 0.393 % | band 1, 0.6 V | 1.04 to 1.06 |
| fast | 0.765 % | band 1, 1.1 V | 1.04 to 1.09 |

Every error is negative. At the top of tuning the drain peaks reach the
varactors' inversion, so a swing 4 to 9 % high raises the capacitance averaged
over a cycle; with the transistors' waveforms imposed at fast (band 1, 1.1 V)
the drain reads only 0.6 % more capacitance (2.3 fF of 394 fF referred to the
tank voltage) and a 7 % larger negative conductance than the transistors.
What is left is the pair law's shape at high gate and low drain voltage,
where the largest current flows.
