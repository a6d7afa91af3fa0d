# tobquad datasheet

tobquad is a 5 GHz quadrature LO core for a WLAN receiver on IHP SG13G2. From
a 1.2 V supply it gives four phases (0, 90, 180 and 270 degrees) in two tuning
ranges chosen by the band pin, 5.15 to 5.35 GHz and 5.725 to 5.85 GHz.

Two cross-coupled sg13_lv NMOS VCOs are locked in quadrature by two trifilar
transformers, with no coupling transistors. Each transformer's primary is the
drain load of one VCO, its first secondary drives that VCO's gates, and its
second secondary drives the other VCO's sources. Tuning uses inversion-mode
sg13_lv NMOS varactors, and the band pin switches a cap_cmim bank. Four CML
buffers with rsil loads drive the mixer. Every current is mirrored from a
100 uA reference, and en turns every tail off.

```
 iref band                                   vdd (centre taps of P_I, P_Q)
   |    |                                     |
 +-v----v------+  nb_core, vg       +---------+------ TF_I -----------+
 | tobquad_bias|------------+       | P_I : di_p -- vdd -- di_n       |
 | mirrors, vg |  sw, swb   |       | S1_I: gi_n -- vg  -- gi_p       | gates of pair I
 | band inv.   |--------+   |       | S2_I: sq_p -- tq  -- sq_n       | sources of pair Q, in phase
 +-------------+        |   |       +---------------------------------+
       | nb_buf         v   v       +---------------------------------+
       |           +--------------+ | P_Q : dq_p -- vdd -- dq_n       |
       |   en ---->| tobquad_core | | S1_Q: gq_n -- vg  -- gq_p       | gates of pair Q
       |  (and the | pairs, tails | | S2_Q: si_n -- ti  -- si_p       | sources of pair I, anti-phase
       |  buffers) | varactors    | +---------------- TF_Q -----------+
       |  vtune -->| range bank   |
       |           | S2 phase RC  |
       |           +--------------+
       v
   di_p,di_n --> buf0   (+,-) --> lo0_p/n      buf180 (-,+) --> lo180_p/n
   dq_p,dq_n --> buf90  (+,-) --> lo90_p/n     buf270 (-,+) --> lo270_p/n
```

## Pins

The pins follow the pin list of the top cell (subcircuit `tobquad`).

| Pin | Kind | Level |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| iref | input current | 100 uA, sunk by a diode-connected NMOS (the testbenches supply it from vdd) |
| en | CMOS input | 1 = on, 0 = every tail off in the core and the buffers (series switches, so the mirror gates stay biased) |
| band | CMOS input | 0 = low range 5.15 to 5.35 GHz (bank on), 1 = high range 5.725 to 5.85 GHz |
| vtune | analog input | 0.1 to 1.1 V into the varactor sources and drains only (DC, no current) |
| lo0_p/n, lo90_p/n, lo180_p/n, lo270_p/n | CML outputs | at least 400 mVpp differential into 60 fF per side |

## Operating conditions

| Condition | Value |
|---|---|
| Supply (vdd) | 1.14 to 1.26 V, 1.2 V typical |
| Temperature | -20 to 85 C |
| Reference current (iref) | 100 uA |
| Tuning voltage (vtune) | 0.1 to 1.1 V |
| Load | 60 fF per side on each output (cap_cmim in the testbenches) |

The testbenches feed en and band through 1 kOhm with 50 ps edges and vtune
through 10 kOhm, and start every transient from a 1 mV differential kick on
tank I. Offsets are untrimmed. Results are given at three corners:

| Corner | Process | Passives (res, cap) | vdd | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.2 V | 27 C |
| slow | ss | wcs | 1.14 V | -20 C |
| fast | ff | bcs | 1.26 V | 85 C |

## Results

The figures below come from three sets of runs, all made on 2026-12-23, and
each table names its set:

- The record run is `signoff run signoff/tobquad.toml`. Its table is kept in
  `runs/tobquad_signoff.md`.
- The crossings are `make crossings`. Their output is kept in
  `runs/crossings.md`.
- The plot runs are the commands of `make plots`. Their figures are kept in
  `runs/tuning.md` and `runs/mismatch_samples.md`.

### Extracted

In every extracted run the core, the buffers and the bias cell are simulated
from Magic's capacitance extraction of their layouts (one transistor instance
a finger, pre_layout = 0) inside the schematic top, with the transformers as
lumped models and estimated loads on the routes between the cells.

The record run simulates the specification's rows at tt, slow and fast. Each
figure in this table is the worst over those corners, taken from that run.

| Figure | Specification | Result | Corner |
|---|---|---|---|
| I leads Q at the outputs, both ranges at mid tuning | 86 to 94 deg | 90.05 deg | fast |
| low range, lowest frequency over vtune 0.1 to 1.1 V | at most 5.15 GHz | 5.047 GHz | fast |
| low range, highest frequency | at least 5.35 GHz | 5.454 GHz | slow |
| high range, lowest frequency | at most 5.725 GHz | 5.337 GHz | fast |
| high range, highest frequency | at least 5.85 GHz | 5.961 GHz | slow |
| quadrature error near 5.25 GHz, mean +/- 3 sigma of 30 samples | within +/-4 deg (stretch +/-2 deg) | -0.691 to +0.761 deg | tt |
| en to 90 % of the final swing, both ranges | at most 10 ns | 3.44 ns | slow |
| I leads Q once settled after en | 45 to 135 deg | 90.03 deg | tt |
| least swing of the four buffers at 5.85 GHz, 60 fF per side | at least 400 mVpp | 739 mVpp | slow |
| supply current, buffers and bias included | at most 20 mA | 13.37 mA | tt |
| phase noise at 1 MHz from 5.25 GHz, Leeson estimate | at most -105 dBc/Hz (stretch -112) | -108.67 dBc/Hz | slow |

Every row in the table is met, and the stretch row of phase noise is missed.
The phase noise is an estimate from `.noise` device noise, the settled swing
and the tank's loaded Q, because ngspice has no periodic noise analysis. The
supply current is judged on the extracted cells here, where the specification
asks for the schematic. The mismatch rows run at tt only.

The same run holds the project's own rows:

| Figure | Limit | Result | Corner |
|---|---|---|---|
| I leads Q after wrong-sense starts, a band change and an en restart | 86 to 94 deg | 90.02 to 90.05 deg | slow (worst) |
| I leads Q at both ends of tuning in both ranges | 86 to 94 deg | 90.02 to 90.03 deg | fast (worst) |
| I leads Q in every one of the 30 mismatch samples | 86 to 94 deg | 89.56 to 90.47 deg | tt |
| largest core terminal-pair voltage over tuning | at most 1.6 V | 1.575 V | fast |
| largest drain-source voltage of the pairs | at most 1.5 V | 0.731 V | slow |
| core tail current, I and Q | 2.375 to 2.625 mA | 2.454 to 2.571 mA | slow to fast |
| 0-degree buffer tail current | 1.90 to 2.10 mA | 1.934 to 2.080 mA | slow to fast |

The crossings run each block's shortest bench outside the three corners, with
the drawn cells extracted. Tuning from 0.1 to 1.1 V there gives:

| Crossing | Low range | High range | Mismatch, mean +/- 3 sigma of 5 samples |
|---|---|---|---|
| ff, wcs, 1.14 V, -20 C | 4.842 to 5.426 GHz | 5.183 to 5.926 GHz | -0.470 to +0.547 deg |
| ff, wcs, 1.14 V, 85 C | 4.858 to 5.434 GHz | 5.208 to 5.935 GHz | -0.477 to +0.546 deg |
| ss, bcs, 1.26 V, -20 C | 5.094 to 5.716 GHz | 5.386 to 6.134 GHz | -0.339 to +0.486 deg |
| ss, bcs, 1.26 V, 85 C | 5.109 to 5.710 GHz | 5.409 to 6.127 GHz | -0.425 to +0.468 deg |

- Coverage holds at every crossing. The least margin is at the bottom of the
  low range at ss, bcs, 85 C (5.109 GHz against 5.15 GHz, 0.8 %).
- t90 is 4.63 ns at ss, wcs, 1.14 V, 85 C and 3.54 ns at ff, bcs, 1.14 V,
  85 C.
- Drive is 816 mVpp at ss, wcs, 1.14 V, 85 C, 796 mVpp at ss, bcs, 1.26 V,
  85 C and 740 mVpp at ff, bcs, 1.14 V, 85 C.
- I leads Q by 90.01 to 90.06 deg in every order run.
- The buffer's own output-pole row (12 GHz with 60 fF per side) is missed at
  ss, wcs, 1.14 V, 85 C (9.21 GHz) and at ff, wcs, 1.14 V, 85 C (9.47 GHz).
  Drive is met at the first of these, and the drive bench was not run at the
  second.
- Every tail keeps at least 99 mV above Vdsat. The headroom benches run on
  the schematic because they probe device operating points.

#### Tuning

We swept vtune from 0.1 to 1.1 V in 0.1 V steps in both ranges at tt, slow
and fast, one 25 ns transient a point at a 2 ps step, and took the frequency
of tank I over its last 20 cycles (the sweep deck of `make plots`, run on
2026-12-23). K_VCO is given as the slope of a straight-line fit over the whole
range and as the largest slope between neighbouring points.

| Corner | Range | f at 0.1 V | f at 1.1 V | K_VCO, fit | K_VCO, largest |
|---|---|---|---|---|---|
| tt | low (band = 0) | 4.972 GHz | 5.573 GHz | 647 MHz/V | 1447 MHz/V |
| tt | high (band = 1) | 5.295 GHz | 6.038 GHz | 788 MHz/V | 1677 MHz/V |
| slow | low | 4.900 GHz | 5.454 GHz | 685 MHz/V | 1511 MHz/V |
| slow | high | 5.253 GHz | 5.961 GHz | 862 MHz/V | 1755 MHz/V |
| fast | low | 5.047 GHz | 5.606 GHz | 512 MHz/V | 1500 MHz/V |
| fast | high | 5.337 GHz | 5.993 GHz | 604 MHz/V | 1696 MHz/V |

The end points agree with the tune bench of the record run. The curve is flat
at low vtune and steepest where the varactors leave inversion, which follows
the supply and the threshold: between 0.6 and 0.7 V at slow, 0.7 and 0.8 V at
tt, and 0.9 and 1.0 V at fast. Both bands fall on the steep part, between 0.67
and 1.00 V of vtune over the three corners, so the gain a loop sees in band is
close to the largest figure rather than the fit. The vtune of each band edge
is listed in `runs/tuning.md`. At slow the low range flattens above 1.0 V
(5.453 to 5.454 GHz), 104 MHz above the top of the band.

![Frequency against vtune](plots/tuning.png)

Generated by `tools/plots.py` (`make plots`) from the sweep runs: extracted at
tt, slow and fast (solid) and schematic at tt (dashed), with the two WLAN
bands shaded.

#### Start-up

The start-up bench raises en at 0.5 ns with vtune at 0.1 V in each range. The
plot shows the differential tank envelope (the largest magnitude over a moving
window of one period) against the time from the en edge, for both tanks at tt
and slow (`signoff sim signoff/tobquad.toml startup`, a step of `make plots`,
run on 2026-12-23). t90 is the bench's own figure, the later of the two tanks
to reach 90 % of the mean envelope over the last 3 ns.

| Corner | t90, low range | t90, high range | Specification |
|---|---|---|---|
| tt | 3.44 ns | 2.84 ns | at most 10 ns |
| slow | 3.44 ns | 2.83 ns | at most 10 ns |

The figures equal those of the record run. The envelope overshoots its final
value by about 10 % and then falls slowly to the end of the 25 ns record.
Because it rises monotonically to its peak, a lower final value would only
move t90 earlier.

![Start-up envelope](plots/startup.png)

Generated by `tools/plots.py` (`make plots`) from the start-up runs at tt and
slow, extracted. Tank I is solid, tank Q dotted (the two lie on each other),
and each dot marks t90.

#### Quadrature error

We ran the mismatch bench at tt with its 30 fixed-seed samples (`signoff sim
signoff/tobquad.toml mismatch --corner tt --samples 30 -j 3`, a step of `make
plots`, run on 2026-12-23) and measured each sample with the bench's own code.
The error is the worst of the four adjacent pairs at the buffer outputs, near
5.25 GHz (vtune 0.788 V). The samples are listed in
`runs/mismatch_samples.md`.

| Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Specification |
|---|---|---|---|---|---|
| 30 | +0.035 deg | 0.242 deg | -0.691 deg | +0.761 deg | within +/-4 deg (stretch +/-2 deg) |

Sigma is the sample standard deviation, as in the record run, whose worst
figure (+0.761 deg) these samples reproduce. Every sample has I leading Q, by
89.56 to 90.47 deg.

![Quadrature error of the mismatch samples](plots/quadrature.png)

Generated by `tools/plots.py` (`make plots`) from the mismatch run, read back
from `runs/mismatch_samples.md`. The solid and dashed red lines are the
specification's limit and stretch limit, the dotted lines mean +/- 3 sigma.

### Schematic

The only schematic result here is the tuning sweep at tt
(`signoff sim benches/plots.toml sweep --corner tt --schematic`, a step of
`make plots`, run on 2026-12-23), drawn dashed in the tuning plot.

| Corner | Range | f at 0.1 V | f at 1.1 V | K_VCO, fit | K_VCO, largest |
|---|---|---|---|---|---|
| tt | low (band = 0) | 5.233 GHz | 6.006 GHz | 824 MHz/V | 1811 MHz/V |
| tt | high (band = 1) | 5.728 GHz | 6.800 GHz | 1114 MHz/V | 2338 MHz/V |

The schematic tunes 5 to 13 % above the extracted cells and reaches neither
band's lower edge at tt. Its estimated wire loads cover only the routes
between the cells, and the wiring inside the drawn core, buffers and bias is
known only from extraction. The tank was centred on the extracted cells, so
the schematic is no guide to coverage.

### Model

`model/tobquad_core.va` stands in for the core in the same top, with the same
transformers, buffers and bias (see the README for its equations and its
fit). The model bench fits it to the extracted core at each corner and
compares frequencies at vtune 0.1, 0.6 and 1.1 V in each range
(`signoff sim signoff/tobquad.toml model --corner tt,slow,fast`, run on
2026-12-23, recorded in `runs/attempts/model_4.md`).

| Corner | Largest frequency error | Point | Specification |
|---|---|---|---|
| tt | 0.419 % | high range, 1.1 V | at most 0.5 % |
| slow | 0.393 % | high range, 0.6 V | at most 0.5 % |
| fast | 0.765 %, missed | high range, 1.1 V | at most 0.5 % |

Every error is negative (the model runs low). The model's swing is 4 to 9 %
above the transistors', which at the top of tuning moves the frequency most.

We mapped the quadrature error at the buffer outputs (lo0 against lo90) on the
model at tt against a capacitance step across tank Q and the S2 winding's
voltage ratio, at the edges and centre of each band (`make model-map`, run on
2026-12-23, table in `runs/model_map.md`). The step is given as a share of the
tank's differential drain capacitance at the operating point (667 fF). Image
rejection follows from the phase error e and the amplitude ratio g as
IRR = 10 log10[(1 + 2g cos e + g^2)/(1 - 2g cos e + g^2)].

| Band point | Error for a 1 % step, S2 as drawn | IRR | Step that reaches 4 deg |
|---|---|---|---|
| 5.15 GHz | 2.46 deg | 32.6 dB | about 1.6 % |
| 5.25 GHz | 2.35 deg | 33.1 dB | about 1.7 % |
| 5.35 GHz | 2.18 deg | 33.8 dB | about 1.8 % |
| 5.725 GHz | 2.79 deg | 32.1 dB | about 1.4 % |
| 5.7875 GHz | 2.71 deg | 32.4 dB | about 1.5 % |
| 5.85 GHz | 2.62 deg | 32.7 dB | about 1.5 % |

- The error grows about linearly with the step and falls roughly as the
  inverse of the S2 coupling: at half the coupling a 0.5 % step already
  exceeds 4 deg at three of the six band points, at 1.5 times it stays below 2.3 deg up
  to 2 %. 46 of the 150 points miss 4 deg, all with a step of 1 % or more or
  with the coupling halved.
- The same 1 % step at 5.25 GHz on the transistors gives 2.87 deg against
  the model's 2.35 deg, so the model reads the sensitivity about 18 % low.
- The mismatch run's own 3 sigma of 0.76 deg (30 samples) corresponds to a
  tank step of about 0.3 % on this map.

![Phase error and image rejection against tank mismatch](plots/model_map.png)

Generated by `model/map.py` (`make model-map`) from the map run: band 0
points solid, band 1 dashed, three of the five coupling steps drawn.

## Layout

The core, the buffer and the bias cell are drawn in Magic from the kit's
device generators. The transformers are lumped models and have no layout.
The sizes are the bounding boxes of the top cells in the GDS files that
`make layout` writes.

| Cell | Size | Instances |
|---|---|---|
| tobquad_core | 220.40 x 98.45 um | 1 |
| tobquad_buf | 41.39 x 32.41 um | 4 |
| tobquad_bias | 71.06 x 41.36 um | 1 |

![tobquad_core layout](plots/tobquad_core_layout.png)

![tobquad_buf layout](plots/tobquad_buf_layout.png)

![tobquad_bias layout](plots/tobquad_bias_layout.png)

The three plots are rendered by `tools/render_layout.py` in KLayout with the
kit's layer colours, the core by `make layout-plot` and the buffer and bias
cell by `make plots`.

## Plots and tables

`tools/plots.py` draws the tuning, start-up and quadrature plots and writes
`runs/tuning.md` and `runs/mismatch_samples.md`. `make plots` runs the sweeps,
the start-up and mismatch runs and the two layout renders, then the script.
It needs `make layout` and `make model` first, because every run simulates the
extracted cells and the configuration loads the compiled model.
`make plots-only` runs the script alone on the runs already in `build/plots`.
Neither target is part of CI.

## Not run

- The record run predates the model; the model row's figures come from the
  model bench run named above. The map ran at tt only.
- The tuning sweep ran at tt, slow and fast only, not at the crossings. The
  crossings give the two ends of tuning alone.
- The start-up plot covers tt and slow, and the mismatch samples tt alone.
- No schematic result other than the tuning sweep is given. The record run's
  supply current is from the extracted cells.
- Extraction is capacitance only. No run here includes wiring resistance.
