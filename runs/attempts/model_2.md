# Model attempt 2: separable tanh law, C-V at 5.3 GHz

Runs: `signoff sim signoff/tobquad.toml model --corner slow,fast` and then
`--corner tt,slow` (2026-12-23).

Model: the pair's sum is each device's own square law and vk = isum / gm,
with the body effect; every C-V point at 5.3 GHz; the drain node as twelve
tanh steps in the varactors' gate-to-channel voltage and eight in vd; overlap
capacitances with a slope against their own voltage (the second run only).

| run | tt | slow | fast |
|---|---|---|---|
| first (without the overlap slopes) | | 0.688 % (band 1, 0.6 V) | 0.458 % (band 1, 1.1 V) |
| second | 0.367 % (band 1, 0.6 V) | 0.722 % (band 1, 0.6 V) | not run |

Every error was negative (the model runs low) and the model's swing was 2 to
8 % low. With the transistors' own waveforms imposed on the held core at slow
(band 1, 0.6 V) the model's drain current read 1 % more capacitance, most of
it from the sources' motion: the tanh law's transconductance was 8 to 9 %
short over the swing.
