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
100 uA reference, and en turns every tail off through series switches above
the tails. The bias cell buffers en and drives MOS-capacitor dummies on the
tails' gate lines, which take back the charge the tails give up when they
turn on. With vdd and iref settled before en rises, the currents are at
their steady values within 1 % 10 ns after en.

```
 iref band en                                 vdd (centre taps of P_I, P_Q)
   |    |  |                                   |
 +-v----v--v---+  nb_core, vg       +---------+------ TF_I -----------+
 | tobquad_bias|------------+       | P_I : di_p -- vdd -- di_n       |
 | mirrors, vg |  sw, swb   |       | S1_I: gi_n -- vg  -- gi_p       | gates of pair I
 | band inv.,  |--------+   |       | S2_I: sq_p -- tq  -- sq_n       | sources of pair Q, in phase
 | en drivers  |        |   |       +---------------------------------+
 | and dummies |        v   v       +---------------------------------+
 +-------------+   +--------------+ | P_Q : dq_p -- vdd -- dq_n       |
   | nb_buf  en_sw-| tobquad_core | | S1_Q: gq_n -- vg  -- gq_p       | gates of pair Q
   |   (and the    | pairs, tails | | S2_Q: si_n -- ti  -- si_p       | sources of pair I, anti-phase
   |    buffers)   | varactors    | +---------------- TF_Q -----------+
   |     vtune --->| range bank   |
   |               | S2 phase RC  |   S2 ends and tail taps reach the core
   |               +--------------+   over routes with L, R and C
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
| en | CMOS input | 1 = on, 0 = every tail off in the core and the buffers (series switches above the tails, so the mirror gates stay biased); one inverter's input load. Raise en only after vdd and iref have settled (see Start-up). |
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

The figures below come from three sets of runs, and each table names its set:

- The CI run is `.ci/run` in a fresh clone of 0538208 on 2026-12-25, whose
  `signoff run signoff/tobquad.toml` table is kept in `runs/tobquad_signoff.md`.
- The crossings are `make crossings` on 2026-12-24. Their output is kept in
  `runs/crossings.md`.
- The plot runs are the commands of `make plots`. Their figures are kept in
  `runs/tuning.md` and `runs/mismatch_samples.md`.

The crossings, the plot runs and the model and map runs named below ran on
2026-12-24, on the core as drawn then, with one substrate tie ring round all
four rows of its tail array. The CI run is the only set run on the layout as
drawn now, with a tie across the middle of that array (see Layout).

### Extracted

In every extracted run the core, the buffers and the bias cell are simulated
from Magic's capacitance extraction of their layouts (one transistor instance
a finger, pre_layout = 0) inside the schematic top, with the transformers as
lumped models and the estimated routes between the cells (inductance,
resistance and capacitance on the S2 ends and tail taps, capacitance on the
tank and gate routes).

The CI run simulates the specification's rows at tt, slow and fast. Each
figure in this table is the worst over those corners, taken from that run.

| Figure | Specification | Result | Corner |
|---|---|---|---|
| I leads Q at the outputs, both ranges at their band centres | 86 to 94 deg | 90.04 deg | fast |
| low range, lowest frequency over vtune 0.1 to 1.1 V | at most 5.15 GHz | 5.046 GHz | fast |
| low range, highest frequency | at least 5.35 GHz | 5.467 GHz | slow |
| high range, lowest frequency | at most 5.725 GHz | 5.337 GHz | fast |
| high range, highest frequency | at least 5.85 GHz | 5.985 GHz | slow |
| quadrature error near 5.25 GHz, mean +/- 3 sigma of 30 samples | within +/-4 deg (stretch +/-2 deg) | -0.797 to +0.821 deg | tt |
| en to 90 % of the en-high swing, tanks and outputs, both ranges | at most 10 ns | 7.34 ns | fast |
| I leads Q once settled after en | 45 to 135 deg | 90.02 deg | fast |
| least swing of the four buffers at 5.85 GHz, 60 fF per side | at least 400 mVpp | 704 mVpp | slow |
| supply current, buffers and bias included | at most 20 mA | 13.66 mA | tt |
| phase noise at 1 MHz from 5.25 GHz, estimate | at most -105 dBc/Hz (stretch -112) | -108.69 dBc/Hz | slow |

Every row in the table is met, and the stretch row of phase noise is missed.
The phase noise is an estimate, because ngspice has no periodic noise
analysis. It sums Leeson's equation (device noise from `.noise`, the settled
swing and the loaded Q of an open-loop copy tuned to the carrier, -108.935
dBc/Hz) and the bias noise that reaches the tails at 1 MHz through the
measured pushing (0.393 MHz/uA, 3.08 pA/rtHz, -121.36 dBc/Hz). The supply
current is judged on the extracted cells here, where the specification asks
for the schematic. The mismatch rows run at tt only.

The same run holds the project's own rows:

| Figure | Limit | Result | Corner |
|---|---|---|---|
| I leads Q after a full-swing wrong-sense start in each range and a wrong-sense enable | 86 to 94 deg | 90.02 to 90.03 deg | every corner |
| I leads Q after both band changes and an en restart | 86 to 94 deg | 90.02 deg | every corner |
| I leads Q at both ends of tuning in both ranges | 86 to 94 deg | 90.02 deg | fast (worst) |
| I leads Q in every one of the 30 mismatch samples | 86 to 94 deg | 89.68 to 90.66 deg | tt |
| quad's frequency against its band centre | at most 20 MHz | 0.16 to 3.36 MHz | every corner |
| largest core terminal-pair voltage, mid and ends of tuning | at most 1.6 V | 1.553 V | fast |
| largest drain-source voltage of the pairs | at most 1.5 V | 0.727 V | slow |
| core tail current, I and Q | 2.375 to 2.625 mA | 2.441 to 2.559 mA | slow to fast |
| 0-degree buffer tail current | 1.90 to 2.10 mA | 1.926 to 2.088 mA | slow to fast |
| envelopes from 20 ns after en, against the en-high run | at most 5 % | 0.66 % | fast |
| frequency from 20 ns after en, against the en-high run | at most 0.1 % | 0.014 % | slow |
| core and buffer tails 10 ns after en, against the en-high run | at most 2 % | 0.60 % | slow |
| largest terminal-pair voltage and pair Vds from en on | 1.6 V and 1.5 V | 1.509 V and 0.739 V | fast, slow |

The crossings run each block's shortest bench outside the three corners, with
the drawn cells extracted (`make crossings` on 2026-12-24, whose output is kept
in `runs/crossings.md`). Tuning from 0.1 to 1.1 V there gives:

| Crossing | Low range | High range | Mismatch, 5 samples |
|---|---|---|---|
| ff, wcs, 1.14 V, -20 C | 4.845 to 5.438 GHz | 5.187 to 5.947 GHz | -0.221 to +0.204 deg, sigma 0.185 deg |
| ff, wcs, 1.14 V, 85 C | 4.860 to 5.443 GHz | 5.211 to 5.950 GHz | -0.229 to +0.201 deg, sigma 0.205 deg |
| ss, bcs, 1.26 V, -20 C | 5.094 to 5.730 GHz | 5.386 to 6.161 GHz | -0.165 to +0.185 deg, sigma 0.140 deg |
| ss, bcs, 1.26 V, 85 C | 5.110 to 5.722 GHz | 5.411 to 6.149 GHz | -0.171 to +0.184 deg, sigma 0.145 deg |

- Coverage holds at the four crossings in the table, the only ones where
  tuning was run (ff, wcs, 1.14 V and ss, bcs, 1.26 V, each at -20 and 85 C).
  Among them the least margin is at the bottom of the low range at ss, bcs,
  1.26 V, 85 C (5.110 GHz against 5.15 GHz, 0.8 %).
- t90 is 9.54 ns at ff, bcs, 1.14 V, 85 C and 10.61 ns at ss, wcs, 1.14 V,
  85 C, where the low range misses the start-up row at the bottom of tuning
  (the outputs reach 90 % at 10.38 ns). The oscillator grows by about 0.9 per
  ns there. The locked corners meet the row. The settling rows are met at
  both crossings (envelopes within 0.45 %, frequency within 0.004 %, tails
  within 0.82 %).
- Drive is 800 mVpp at ss, wcs, 1.14 V, 85 C, 762 mVpp at ss, bcs, 1.26 V,
  85 C and 720 mVpp at ff, bcs, 1.14 V, 85 C.
- I leads Q by 90.01 to 90.03 deg in every order run.
- The buffer's own output-pole row (12 GHz with 60 fF per side) is missed at
  ss, wcs, 1.14 V, 85 C (9.17 GHz) and at ff, wcs, 1.14 V, 85 C (9.43 GHz).
  Drive is met at the first of these, and the drive bench was not run at the
  second.
- Every core tail keeps at least 98 mV above Vdsat and every buffer tail
  82 mV. The headroom benches run on the schematic because they probe device
  operating points.

#### Tuning

We swept vtune from 0.1 to 1.1 V in 0.1 V steps in both ranges at tt, slow
and fast, one 25 ns transient a point at a 2 ps step, and took the frequency
of tank I over its last 20 cycles (the sweep deck of `make plots`, run on
2026-12-24). K_VCO is given as the slope of a straight-line fit over the whole
range and as the largest slope between neighbouring points.

| Corner | Range | f at 0.1 V | f at 1.1 V | K_VCO, fit | K_VCO, largest |
|---|---|---|---|---|---|
| tt | low (band = 0) | 4.974 GHz | 5.585 GHz | 658 MHz/V | 1501 MHz/V |
| tt | high (band = 1) | 5.298 GHz | 6.060 GHz | 810 MHz/V | 1763 MHz/V |
| slow | low | 4.904 GHz | 5.467 GHz | 698 MHz/V | 1555 MHz/V |
| slow | high | 5.258 GHz | 5.983 GHz | 888 MHz/V | 1838 MHz/V |
| fast | low | 5.046 GHz | 5.616 GHz | 517 MHz/V | 1550 MHz/V |
| fast | high | 5.337 GHz | 6.010 GHz | 614 MHz/V | 1790 MHz/V |

The end points lie within 3 MHz of the tune bench of the CI run. The curve is flat at
low vtune and steepest where the varactors leave inversion, which follows the
supply and the threshold: between 0.6 and 0.7 V at slow, 0.8 and 0.9 V at tt,
and 0.9 and 1.0 V at fast. Both bands fall on the steep part, between 0.67 and
1.00 V of vtune over the three corners, so the gain a loop sees in band is
close to the largest figure rather than the fit. The vtune of each band edge
is listed in `runs/tuning.md`. At slow the low range flattens above 1.0 V
(5.466 to 5.467 GHz), 117 MHz above the top of the band.

![Frequency against vtune](plots/tuning.png)

Generated by `tools/plots.py` (`make plots`) from the sweep runs: extracted at
tt, slow and fast (solid) and schematic at tt (dashed), with the two WLAN
bands shaded.

#### Start-up

The start-up figures hold when vdd and iref have settled before en rises,
which takes several time constants of the bias cell's 10 kOhm filter into the
24 pF capacitor and the tail gates. With en raised together with iref,
start-up misses the 10 ns row. With en held high while vdd comes up, the
enable dummies never act, so the tails run above their steady current until
nb_core settles.

In each range, with vtune at 0.1 V, the start-up bench first runs 25 ns with
en high from the start, which gives the steady swing of the tanks and the four
outputs, their frequency and the tail currents. It then runs 30 ns from the
settled operating point with en low, and en rises at 0.5 ns. t90 runs from
en's 50 % point to the first half cycle at 90 % of the steady swing, read for
the later tank and for the latest output.
From 20 ns after en the envelopes (1 ns blocks) and the frequency are compared
with the en-high run, and the core and buffer tails over five cycles from
10 ns after en with its mean. The figures are those of the CI run.

| Corner | Range | t90, tanks | t90, outputs | Envelope at 20 ns | Frequency at 20 ns | Tails at 10 ns |
|---|---|---|---|---|---|---|
| tt | low | 7.09 ns | 6.90 ns | 0.11 % | 0.0007 % | 0.22 % |
| tt | high | 5.12 ns | 4.94 ns | 0.09 % | 0.0009 % | 0.27 % |
| slow | low | 7.16 ns | 6.97 ns | 0.62 % | 0.014 % | 0.60 % |
| slow | high | 5.19 ns | 5.06 ns | 0.62 % | 0.014 % | 0.60 % |
| fast | low | 7.34 ns | 7.10 ns | 0.66 % | 0.006 % | 0.51 % |
| fast | high | 5.87 ns | 5.60 ns | 0.61 % | 0.005 % | 0.51 % |
| Limit | | 10 ns | 10 ns | 5 % | 0.1 % | 2 % |

The envelopes rise once and stay at the steady swing, with no overshoot and
no slow drift, and the frequency after 20 ns is the en-high run's within
0.015 %. This holds because the tails' gate lines are not kicked when en
rises: the tail units sit at Vds = 0 under their open switches while en is
low, and when they saturate their channel charge would pull nb_core and nb_buf
down through the bias filter. MOS-capacitor dummies of the tails' own fingers,
driven from the inverted enable, give that charge back at the same edge
(`doc/notes/enable-kick.md`, `doc/notes/buffer-enable-starved.md`). The
largest terminal-pair voltage from en on is 1.509 V (fast), within the 1.6 V
row. With en low the circuit draws 0.602 mA from the supply at tt, 0.587 mA
at slow and 0.617 mA at fast (the bench's idd_off_ma in the CI run). That is
the 100 uA reference and the bias cell's mirrors and filters, which stay
biased so that the tails come back at their steady current.

![Start-up envelopes of the tanks and the outputs](plots/startup.png)

Generated by `tools/plots.py` (`make plots`) from the start-up runs at tt and
slow, extracted. The upper panels hold the two tanks, the lower ones the four
outputs. Each dotted horizontal line is the steady swing of the en-high run,
and each dot marks t90 of the latest trace.

#### Quadrature error

We ran the mismatch bench at tt with its 30 fixed-seed samples (`signoff sim
signoff/tobquad.toml mismatch --corner tt --samples 30 -j 3`, a step of `make
plots`, run on 2026-12-24) and measured each sample with the bench's own code.
The error is the worst of the four adjacent pairs at the buffer outputs, near
5.25 GHz (vtune 0.788 V). Each pair's lead is the mean of its rising-edge and
falling-edge leads, so an output's duty-cycle error does not count as phase. A
circuit that switches on one edge alone also sees that error. The samples are
listed in `runs/mismatch_samples.md`.

| Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Specification |
|---|---|---|---|---|---|
| 30 | +0.048 deg | 0.226 deg | -0.631 deg | +0.728 deg | within +/-4 deg (stretch +/-2 deg) |

Sigma is the sample standard deviation, as in the CI run. Every sample has I
leading Q, by 89.60 to 90.39 deg. These samples ran on the core as drawn on
2026-12-24, as did the CI run of 6e93048, whose figures they reproduce. The CI
run of 0538208, on the layout as drawn now, reads -0.797 deg for mean - 3
sigma and +0.821 deg for mean + 3 sigma, with I leading Q in every sample by
89.68 to 90.66 deg.

![Quadrature error of the mismatch samples](plots/quadrature.png)

Generated by `tools/plots.py` (`make plots`) from the mismatch run, read back
from `runs/mismatch_samples.md`. The solid and dashed red lines are the
specification's limit and stretch limit, the dotted lines mean +/- 3 sigma.

### Schematic

The only schematic result here is the tuning sweep at tt
(`signoff sim benches/plots.toml sweep --corner tt --schematic`, a step of
`make plots`, run on 2026-12-24), drawn dashed in the tuning plot.

| Corner | Range | f at 0.1 V | f at 1.1 V | K_VCO, fit | K_VCO, largest |
|---|---|---|---|---|---|
| tt | low (band = 0) | 5.237 GHz | 6.026 GHz | 843 MHz/V | 1934 MHz/V |
| tt | high (band = 1) | 5.734 GHz | 6.848 GHz | 1162 MHz/V | 2611 MHz/V |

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
(`signoff sim signoff/tobquad.toml model --corner tt,slow,fast -j 3`, run on
2026-12-24, recorded in `runs/attempts/model_7.md`). The CI run refitted the
model on the layout as drawn now and read 0.306 % at tt, 0.287 % at slow and
0.604 % at fast.

| Corner | Largest frequency error | Errors | Swing, model / transistors | Specification |
|---|---|---|---|---|
| tt | 0.301 % | -0.30 to +0.07 % | 0.970 to 1.010 | at most 0.5 % |
| slow | 0.287 % | -0.11 to +0.29 % | 0.969 to 1.011 | at most 0.5 % |
| fast | 0.603 %, missed | -0.60 to -0.17 % | 0.992 to 1.019 | at most 0.5 % |

The worst point at fast is the top of the high range (vtune 1.1 V), where the
model's swing runs 1.9 % high and reaches the varactors' inversion. We judge
that corner out of reach for this model after three recorded attempts (the
analysis is in `runs/attempts/model_7.md`), and the row stays open.

We mapped the quadrature error at the buffer outputs (lo0 against lo90) on the
model at tt against a capacitance step across tank Q and the S2 winding's
voltage ratio, at the edges and centre of each band (`make model-map`, run on
2026-12-24 with the model of attempt 7, table in `runs/model_map.md`). The
step is given as a share of the tank's differential drain capacitance at the
operating point (667 fF). Image rejection follows from the phase error e and
the amplitude ratio g as IRR = 10 log10[(1 + 2g cos e + g^2)/(1 - 2g cos e + g^2)].

| Band point | Error for a 1 % step, S2 as drawn | IRR | Step that reaches 4 deg |
|---|---|---|---|
| 5.15 GHz | 2.50 deg | 32.7 dB | about 1.6 % |
| 5.25 GHz | 2.63 deg | 32.6 dB | about 1.5 % |
| 5.35 GHz | 2.49 deg | 33.1 dB | about 1.6 % |
| 5.725 GHz | 3.28 deg | 30.9 dB | about 1.2 % |
| 5.7875 GHz | 3.20 deg | 31.1 dB | about 1.3 % |
| 5.85 GHz | 3.11 deg | 31.3 dB | about 1.3 % |

- The error grows about linearly with the step and falls roughly as the
  inverse of the S2 coupling. 51 of the 152 points miss 4 deg, all with a step
  of 1 % or more or with the coupling reduced.
- The same 1 % step at each band's centre on the transistors gives 2.730 deg
  at 5.25 GHz and 3.213 deg at 5.7875 GHz, against the model's 2.610 and
  3.187 deg: the model reads the sensitivity 4.4 % and 0.8 % low, within the
  10 % that the map's check allows.
- The mismatch run's own 3 sigma of 0.68 deg (30 samples) corresponds to a
  tank step of about 0.26 % in the low band on this map.

![Phase error and image rejection against tank mismatch](plots/model_map.png)

Generated by `model/map.py` (`make model-map`) from the map run of
2026-12-24: band 0 points solid, band 1 dashed, three of the five coupling
steps drawn.

## Layout

The core, the buffer and the bias cell are drawn in Magic from the kit's
device generators. The transformers are lumped models and have no layout.
The sizes are the bounding boxes of the top cells in the GDS files that
`make layout` writes.

| Cell | Size | Instances |
|---|---|---|
| tobquad_core | 220.40 x 99.19 um | 1 |
| tobquad_buf | 41.39 x 32.41 um | 4 |
| tobquad_bias | 116.46 x 68.06 um | 1 |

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

- The map ran at tt only.
- The tuning sweep ran at tt, slow and fast only, not at the crossings. The
  crossings give the two ends of tuning alone.
- The start-up plot covers tt and slow, and the mismatch samples tt alone.
- The crossings ran before the order cases were split over two benches; the
  order_change bench has not run at the crossings.
- No schematic result other than the tuning sweep is given. The CI run's
  supply current is from the extracted cells.
- Extraction is capacitance only. The routes between the cells carry
  estimated inductance and resistance, and no run here includes the wiring
  resistance inside the drawn cells.
- Frequencies at mid-tuning (quad's band centres, drive's 5.85 GHz and the
  phase-noise carrier) are read at the end of their records, while vtune is
  still returning from the varactors' start-up charge through the benches'
  10 kOhm. They would settle 0.2 to 0.4 % lower (`doc/notes/vtune-recovery.md`).
