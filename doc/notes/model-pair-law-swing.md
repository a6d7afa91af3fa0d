# Model swing follows the pair law's fit region

After the pair law was made separable and the C-V moved to 5.3 GHz, the model
stayed 0.2 to 0.3 % low at every point and missed the 0.5 % row at slow
(0.72 % at mid tuning of the high range). Its swing was 2 to 8 % low.

Cause: with the transistors' own waveforms imposed on the held core, the
model's drain current read 1 % more capacitance than the transistors', most of
it from the sources' motion: the tanh sharing of a common-mode square law
gave 8 to 9 % less transconductance over the swing than the devices have.

Fix, in part: each pair device now has its own law, a smoothed square law with
velocity saturation and a tanh knee in vds, fitted in absolute error over the
swing (vgs from 0.2 V below to 0.26 V above the operating point, vds 0.2 to
0.8 V). The model meets the row at tt (0.419 %) and slow (0.393 %). At fast
it reads 0.765 % at the top of the high range: the law leaves the swing 4 to
9 % high, and there the drain peaks reach the varactors' inversion. The law
still fits the device currents only to 9 to 13 % rms over that region, worst
with the gate high and the drain low, where the largest current flows. The
row stays open in `signoff/pending`.

Runs: `runs/attempts/model_2.md` to `model_4.md`, and the imposed-waveform
comparison from scratch decks in the build folder.
