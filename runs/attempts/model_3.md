# Model attempt 3: per-device law near the operating point

Run: `signoff sim signoff/tobquad.toml model --corner tt,slow,fast`
(2026-12-23).

Model: each pair device on its own, a smoothed square law softened by
velocity saturation times a tanh knee in vds, fitted in absolute error over
vgs within 0.26 V of the operating point and vds 0.15 to 1.0 V, weighted
towards the operating point (16.8 to 24 % rms of the operating current).

| corner | freq_err_pct | worst point | swing, model / transistors |
|---|---|---|---|
| tt | 0.462 % | band 1, 1.1 V | 1.02 to 1.04 |
| slow | 0.474 % | band 1, 0.6 V | 1.03 to 1.05 |
| fast | 0.819 % | band 1, 1.1 V | 1.03 to 1.05 |
