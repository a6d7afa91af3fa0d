# Frequency still moving at the end of mid-tuning records

Reading the CI run's waveforms (6e93048), every record at mid-tuning ends
with its amplitude settled but its frequency still falling. Tank I's
frequency over successive 3 ns blocks:

| Record | Blocks ending at the record's end |
|---|---|
| quad, slow, band 0, vtune 0.729 V | 5.2692, 5.2619, 5.2562, 5.2519, 5.2490 GHz |
| pnoise, slow, search run, vtune 0.722 V | 5.2679, 5.2585, 5.2512, 5.2456 GHz |
| mismatch, tt, sample 1, vtune 0.788 V | 5.2797, 5.2713, 5.2648, 5.2596 GHz |
| model, fast, band 1, vtune 1.1 V, transistors and model | 6.0253, 6.0196 GHz and 5.9891, 5.9833 GHz |
| tune, tt, band 0, vtune 1.1 V (flat part) | 5.5847, 5.5847, 5.5846, 5.5846 GHz |

Cause: as the oscillation grows, the varactors' channels push charge out
through vtune, which the benches feed through 10 kOhm with the 100 pF at the
far side of the resistor, as the plan sets the loop filter. vtune rose 36 mV
at slow (729 to 765.5 mV by 5 ns) and returns with about 12 ns, so where
K_VCO is steep the frequency follows it down. At 24 ns vtune is still 7.5 mV
above its source. The blocks fall by a ratio of about 0.77 per 3 ns, so
quad's and pnoise's carriers at slow would settle 10 to 20 MHz (0.2 to
0.4 %) below what the records read. The model top returns the same charge
through vtune, and its error against the transistors holds within 0.01 %
from 4 to 13 ns, so the model row compares like with like.

Fix: none yet. Longer records cost CI time that is already over its
budget, and a loop filter with its capacitor on the pin would change the
plan's bench impedance. The figures that read frequency at mid-tuning
(quad's centre, drive's 5.85 GHz, pnoise's carrier) are read at the end of
their records and say so. Listed in `signoff/pending`.
