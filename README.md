# tobquad

tobquad is a 5 GHz quadrature LO core for a WLAN receiver on IHP SG13G2 at
1.2 V. Two cross-coupled sg13_lv NMOS VCOs are locked in quadrature by two
trifilar transformers, with no coupling transistors: each transformer's third
winding drives the other VCO's sources. A band pin selects 5.15 to 5.35 GHz or
5.725 to 5.85 GHz, and four CML buffers give 0, 90, 180 and 270 degrees into a
mixer.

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

## Results

All figures below come from one whole CI run, `.ci/run` in a fresh clone of
0538208 on 2026-12-25, whose table of `signoff run signoff/tobquad.toml` is kept in
`runs/tobquad_signoff.md`. Every bench of that run simulated the drawn core,
buffers and bias as extracted (`make layout`, Magic's capacitance extraction,
one transistor instance a finger, pre_layout = 0) inside the schematic top,
with the transformers as lumped models and estimated routes between the cells;
signoff marks every row as judged on the extracted netlists. The model row
compares the Verilog-A model, fitted in the same run, with the extracted core
in the same top. The datasheet is `doc/datasheet.md`. Corners: tt (27 C,
1.2 V), slow (ss, wcs, -20 C, 1.14 V), fast (ff, bcs, 85 C, 1.26 V).

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_tt, I leads Q at the outputs | 86 to 94 deg | 90.04 deg | tt | extracted |
| function, every corner | 86 to 94 deg | 90.04 deg | fast | extracted |
| cover_low_bottom | at most 5.15 GHz | 5.046 GHz | fast | extracted |
| cover_low_top | at least 5.35 GHz | 5.467 GHz | slow | extracted |
| cover_high_bottom | at most 5.725 GHz | 5.337 GHz | fast | extracted |
| cover_high_top | at least 5.85 GHz | 5.985 GHz | slow | extracted |
| quadrature, mean +/- 3 sigma, 30 samples | +/-4 deg | 0.82 deg | tt | extracted |
| quadrature_stretch | +/-2 deg | 0.82 deg | tt | extracted |
| startup_time, tanks and outputs against the en-high swing | at most 10 ns | 7.34 ns | fast | extracted |
| startup_order | 45 to 135 deg | 90.02 deg | fast | extracted |
| drive, least of four buffers at 5.85 GHz | at least 400 mVpp | 704 mVpp | slow | extracted |
| power, supply current | at most 20 mA | 13.66 mA | tt | extracted |
| phase_noise, Leeson and bias parts at 1 MHz | at most -105 dBc/Hz | -108.69 dBc/Hz | slow | extracted (estimate) |
| phase_noise_stretch | at most -112 dBc/Hz | -108.69 dBc/Hz, missed | slow | extracted (estimate) |
| model, frequency against transistors, six points | at most 0.5 % | 0.604 %, missed (tt 0.306 %, slow 0.287 %) | fast | model against extracted, pending |
| model_tt (project), the model row at tt | at most 0.5 % | 0.306 % | tt | model against extracted |
| model_check_c (project), block check capacitance | at most 0.3 % | 1.55 %, missed (0.36 to 1.55 %) | slow | model against extracted, pending |
| model_check_g (project), block check conductance | at most 2 % | 0.83 % | tt | model against extracted |
| mismatch_order (project), I leads Q in every sample | 86 to 94 deg | 89.68 to 90.66 deg | tt | extracted |
| order (project), wrong-sense starts and enable | 86 to 94 deg | 90.03 deg | slow | extracted |
| order_change (project), band changes and en restart | 86 to 94 deg | 90.02 deg | slow | extracted |
| order_tune (project), both ends of tuning | 86 to 94 deg | 90.02 deg | fast | extracted |
| quad_centre (project), quad against its band centre | at most 20 MHz | 3.36 MHz | slow | extracted |
| device_voltage (project), largest terminal pair | at most 1.6 V | 1.553 V | fast | extracted |
| device_vds (project), pair Vds | at most 1.5 V | 0.727 V | slow | extracted |
| tail_i, tail_q (project), core tails | 2.375 to 2.625 mA | 2.441 to 2.559 mA | slow, fast | extracted |
| tail_buf (project), 0-degree buffer tail | 1.90 to 2.10 mA | 1.926 to 2.088 mA | slow, fast | extracted |
| startup_settled (project), envelopes from 20 ns after en | at most 5 % | 0.66 % | fast | extracted |
| startup_frequency (project), from 20 ns after en | at most 0.1 % | 0.014 % | slow | extracted |
| startup_tails (project), 10 ns after en | at most 2 % | 0.60 % | slow | extracted |
| startup_device_voltage, startup_device_vds (project) | 1.6 V, 1.5 V | 1.509 V, 0.739 V | fast, slow | extracted |

Each drawn cell also passes its own sign-off in the same CI run (SIGNOFF
PASS): the kit's KLayout DRC finds no error, Magic and Netgen match the
schematic, and the cell's own row is met on its extraction.

| Configuration | Cell size | Row at tt, extracted |
|---|---|---|
| `signoff/tobquad_core.toml` | 220.40 x 99.19 um | I leads Q by 90.03 deg (86 to 94) |
| `signoff/tobquad_buf.toml` | 41.39 x 32.41 um | 691.85 mVpp at 5.85 GHz into 60 fF (at least 400); output pole 12.90 GHz (at least 12) |
| `signoff/tobquad_bias.toml` | 116.46 x 68.06 um | buffer tail 1.933 mA from 100 uA (1.9 to 2.1) |

The planted open finger (`tests/faults/open_finger.patch`) fails LVS in the
core's configuration, as it must. `signoff/tobquad.toml` holds the two circuit
faults, each a patch in `tests/faults/` applied to a copy:

- `s2_in_phase` joins S2_Q to pair I's sources in phase. The VCOs then lock
  in phase (lead -0.003 to 0.012 deg at the band centres in the CI run's
  patched copy), and signoff sees the function_tt row fail. The fault is
  judged at tt alone: once I and Q lock in phase, quad's band-centre search
  wanders for up to twelve runs, and a start from a small kick in the tune and
  order benches has not settled by the end of their records.
- `band_swapped` swaps sw and swb inside the bias, so the transistors run in
  the other range while the model follows the band pin. In the CI run's
  patched copy the model reads 8.21 % at tt, and signoff sees model_tt fail.
  The fault is judged on that row because the model row itself misses at fast
  without it.

The core's plot is `doc/plots/tobquad_core_layout.png` (`make layout-plot`).

Every tail sits in saturation at the operating point: the core tail units keep
0.159 V above Vdsat at slow and 0.098 V at ss, 1.14 V, 85 C, the buffer tails
0.082 V at the latter (headroom and buf_op benches, schematic, `make
crossings`). The core tails carry 2.5 mA each, 25 times iref, below the first
plan's 3.2 mA because the drain peak at fast reaches the 1.6 V row at about
2.75 mA.

The crossings (ff/wcs and ss/bcs at -20 and 85 C; ss and ff at 1.14 V, 85 C)
were run outside CI with the drawn cells extracted (`make crossings
CROSSINGS_JOBS=4` on 2026-12-24; the two order runs at 85 C, 1.14 V again with
`tools/crossing.sh` after the restart case was lengthened, then `make
crossings-report`); signoff's own output, misses included, is kept in
`runs/crossings.md`.

- Coverage is met at the four crossings where tuning was run (ff/wcs at
  1.14 V and ss/bcs at 1.26 V, each at -20 and 85 C). Among them the least
  margin is 0.8 % on the low range's bottom at ss/bcs/1.26 V/85 C (5.110 GHz
  against 5.15).
- t90 is 9.54 ns at ff, 1.14 V, 85 C and 10.61 ns at ss, 1.14 V, 85 C, where
  the start-up row is missed in the low range (listed in `signoff/pending`).
  The bias no longer doubles the tail current after enable, which had made
  start-up look faster (4.63 ns at that crossing before).
- Order holds 90.01 to 90.03 deg, and drive is 720 to 800 mVpp at the three
  crossings where it runs.
- Five mismatch samples at each ff/ss crossing give at most 0.66 deg at mean
  + 3 sigma, with I leading in every sample.
- The extracted buffer's output pole reads 9.17 and 9.43 GHz at ss, 1.14 V,
  85 C and ff/wcs/85 C, against the plan's 12 GHz at typical. These are listed
  misses of that budget; drive is met at the same crossings.

The phase-noise figure is the sum of two parts. The first is Leeson's equation
in Lee and Hajimiri's form, with the loaded Q and Rp of the tank from `.ac` on
an open-loop copy tuned to the carrier, the noise factor from `.noise` with the
loop opened at the gates, and the swing from a transient (-108.93 dBc/Hz at
slow). The second is the bias noise that reaches the tail gates at 1 MHz
through the measured pushing, (K_I i_n)^2 / (2 fm^2) (-121.62 dBc/Hz). ngspice
has no periodic noise analysis, so it is an estimate and is reported as one. The
mismatch rows run at the typical corner only.

## Use

The main job runs each range at the vtune of its band centre (5.25 and
5.79 GHz at tt) with the drawn cells extracted and prints frequency, lead of I over
Q, swing, tail currents and supply current:

    make quad

It first compiles the model, which the configuration loads, and draws any
cell whose GDS is missing; `make layout` redraws all three after a layout
change.

The measurement code's tests:

    make test

`make sim BENCH=tune CORNER=slow` runs one bench at one corner, `make signoff`
runs every configuration as CI does, and `make crossings` runs the crossings.
`make layout-plot` renders the core's layout into `doc/plots/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45, Magic, Netgen, KLayout and the IHP SG13G2 kit under
`PDK_ROOT`. `signoff run signoff/tobquad.toml` simulates every bench at every
corner of the locked limits (`signoff/tobquad.limits.toml`, an equal copy of
the locked file) with the drawn cells extracted, and judges each row. `signoff
run signoff/tobquad_core.toml`, `signoff/tobquad_buf.toml` and
`signoff/tobquad_bias.toml` run DRC, LVS and extraction of each drawn cell and
its own row; the core's also runs the layout fault. Only SIGNOFF PASS, its last line, is signed off.
SIGNOFF OPEN means that everything that failed is on `signoff/pending`, which
also lists the parts of the specification not built yet; CI prints it.

## Pins

| Pin | Kind | Level |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V; -20 to 85 C |
| iref | input current | 100 uA into a diode-connected NMOS |
| en | CMOS input | 1 = on; 0 = every tail off (series switches above the tails, so the mirror gates stay biased) |
| band | CMOS input | 0 = low range 5.15 to 5.35 GHz, 1 = high range 5.725 to 5.85 GHz |
| vtune | analog input | 0.1 to 1.1 V, varactor sources and drains only |
| lo0_p/n, lo90_p/n, lo180_p/n, lo270_p/n | CML outputs | at least 400 mVpp differential into 60 fF per side |

## Blocks

| Cell | Holds |
|---|---|
| `cells/tobquad_core.spice` (drawn) | pairs I and Q (192u/0.13u in 12u fingers), tails of eight repeated 30u/2u units under 120u en switches, inversion-mode varactors (eight 10u/0.5u per node), range bank (0.33 pF MIMs, 120u switch), fixed 0.155 pF MIM, S2 phase network (9.2 ohm rsil per S2 end, 1 pF across the sources) |
| `cells/tobquad_xfmr.spice` (model) | trifilar transformer, lumped: primary 1.2 nH, gate winding 0.75 nH (k 0.8), source winding 0.2 nH (k 0.7), each two coupled halves, Q = 10 at 5.25 GHz |
| `cells/tobquad_buf.spice` (drawn) | CML stage: 24u input pair in 6u fingers, 150 ohm rsil loads, 160u en switch, 2 mA tail of twenty 20u/0.8u fingers on an always-on 16u degeneration device |
| `cells/tobquad_bias.spice` (drawn) | 9.6u/2u iref diode and 10 kohm filter to nb_core with a 24 pF MOS capacitor, buffer reference through a 1:4 PMOS mirror into a 78u/0.8u diode on a replica of the degeneration device, vg filter, band inverters, en inverters (enb, en_sw), enable dummies on nb_core (sixteen 10u/2u fingers) and nb_buf (eighteen 40u/0.8u fingers) |
| `cells/tobquad.spice` | top level: two transformers, core, four buffers, bias; `tobquad_routes`, the estimated routes between coils and core: each S2 end and tail tap with its partial inductance, the coupling of the two ends of a pair, Rparasitic and wire capacitance, and wire capacitance on the tank and gate routes |

With en low every tail sits at Vds = 0 under its open switch while nb_core and
nb_buf stay biased. When en rises, the tails saturate and give back part of
their channel charge to their gate lines; the enable dummies, MOS capacitors of
the tails' own fingers driven from enb, take it back, so every tail is within
1 % of its steady current 10 ns after en (doc/notes/enable-kick.md,
doc/notes/buffer-enable-starved.md). This holds when vdd and iref have settled
before en rises, which takes several time constants of the bias cell's
10 kOhm filter. With en raised together with iref, start-up misses the 10 ns
row. With en held high while vdd comes up, the tails run above their steady
current until nb_core settles. No block has a feedback amplifier or a
self-biased loop: every current is mirrored from iref.

## Layout

The core, the buffer and the bias cell are drawn in Magic from the kit's
device generators, with wires and vias placed by the scripts in `layout/`.
`layout/tobquad_core.tcl` sources `layout/tobquad_tank.tcl` (one tank:
varactors, bank and fixed MIM, placed for I and mirrored for Q) and
`layout/tobquad_tails.tcl` (the sixteen tail units in common centroid over
two arrays with dummies, and both en switches); `layout/tobquad_buf.tcl` and
`layout/tobquad_bias.tcl` draw the other two cells. `layout/extblock.py` adds
the EXTBlock layer over the rppd bodies, which Magic does not write. `make
layout` builds the three GDS files in `build/layout/` from source (`make
layout-CELL` builds one); CI builds them before sign-off. The transformers are
lumped models with no layout.

- The I and Q halves are mirror images about the vertical axis, and p and n
  mirror about the horizontal axis inside each half. Each drain node carries
  the same wiring: 29.2 um of Metal3, 19.7 um of TopMetal1 and 44.1 um of
  TopMetal2 to its tank (printed by `make layout`), about 122 fF in all with
  the tank's own plates (`signoff extract signoff/tobquad_core.toml
  tobquad_core`, extracted, before re-centring).
- Each pair row holds eight 4-finger segments, p and n alternating, with a
  dummy at each end.
- The tail units form two tails in four rows (AABB, BBAA) with a dummy unit at
  each row end, drawn as two arrays of two rows whose substrate tie rings meet
  across the middle. By the drawn sizes the n+ diffusion farthest from a tie,
  at the middle of each array, lies 10.4 um from it, within the 20 um of
  rule LU.b.
- The RF ports (drains, gates, S2 ends) leave on TopMetal2 at the west (I) and
  east (Q) edges; ti and tq on TopMetal2 and the control ports on Metal3 at the
  south edge.
- The buffer (41.39 x 32.41 um) holds its input pair in one row of ten 6u
  fingers (p, n, p in common centroid, a dummy at each end), the two rsil loads
  side by side, twenty 20u tail fingers with a dummy at each end, the en
  switch in one row of eight 20u fingers beside the tail, directly under the
  pair's common source, and the degeneration device. Inputs leave on Metal5
  at the west edge, outputs on Metal5 at the east edge.
- The bias cell (116.46 x 68.06 um) draws exactly the schematic's fingers: the
  two 9.6u/2u mirror devices side by side, the 1:4 PMOS mirror in two rows of
  ten 20u fingers in one NWell with the diode's fingers in the middle of each
  row, the filter MOS capacitor in a band along the north edge, the enable
  dummies and drivers, the 36.5 um vg MIM and both rppd resistors, with every
  port on Metal3.

The extracted netlists hold 256 transistor instances in the core (32 of them
dummies), 42 in each buffer and 85 in the bias cell, 509 in the whole circuit.
One 30 ns transient of the whole circuit takes 110 s of user CPU at tt on one
thread while other runs shared the machine, over the plan's 60 s budget (see
`signoff/pending`).

The last whole CI run, `.ci/run` in a fresh clone of 0538208 with an empty
HOME on 2026-12-25, took 30 min 7 s of wall time on this 8-core machine
(10,297 s of user CPU), with no other run beside it and no cache: every bench
ran its own simulations. 76 tests passed, `tobquad` ended SIGNOFF OPEN (the
model row at fast, 0.604 %, and the block check's capacitance row, both
pending), and `tobquad_core`, `tobquad_buf` and `tobquad_bias` ended SIGNOFF
PASS. The four configurations ran side by side; the `tobquad` spec check took
1,204 s and its faults 574 s, both faults caught. Its table is in
`runs/tobquad_signoff.md`, and the figures quoted above are its own. The run
of 0491e67 on 2026-12-24, with the same integration, took
21 min 0 s (6,903 s; spec 818 s, faults 424 s). Earlier CI runs took 39 min 5 s
(8b01267, 11,799 s) and, before the band searches started from their corner's
vtune, the S2 fault ran at tt alone, the order cases went over two benches,
the model bench ran three at a time and the configurations side by side,
48 min 16 s (15,738 s). The step from 39 to 21 minutes is the integration:
every transient now runs trapezoidal at 4 ps in place of gear at 2 ps, about
30 % less CPU for the same or a smaller lag behind the step-converged
frequency; the frequency moved by -0.002 to +0.057 %, over the 0.02 % asked at
band 1 mid-tuning (`doc/notes/time-step.md`, pending as time_step).

## Model

`model/tobquad_core.va` is a Verilog-A model of the core with the core's ports
and the band pin, built by OpenVAF (`make model`, into `build/model/`) and
loaded through `spice.osdi`. Per tank it holds:

- each pair device's current, EKV's charge-based law in its terminal voltages
  against vss: the normalised inversion charges at the source and drain ends
  solve (vg - vt0 + dibl - nb vx) / n = U_T (2q + ln q), with U_T from the
  temperature, and the current is I_spec [(qf^2 + qf) - (qr^2 + qr)], odd in
  vds, with the gate slope n and the body factor nb apart, saturating barrier
  lowering, velocity saturation, mobility and channel-length modulation;
- its gate, drain and source charges, the Ward-Dutton partition of the same
  qf and qr, and the overlaps with their voltage slope;
- the drain node's varactor channels, whose charge returns through vtune, and
  the rest of the node, which returns to vss, as tanh steps in vd - vtune and
  in vd, and vtune's own remaining capacitance;
- the tank's loss as series resistance behind the capacitance it belongs to
  (the varactors', a quadratic in vtune, the rest of the drain node's, and the
  bank's across the tank and to ground), so that it rises as the square of
  frequency as on the transistors;
- the fixed MIM, the bank switched by the band pin (band = 0, bank on), the S2
  rsil and MIM, and the tail as a current sink with its node capacitance.

The model bench (`python3 -m model.bench`, a command bench) fits it at the
run's corner from the extracted core held on voltage sources: DC sweeps for
the source level, the tail and the pair's current (vgs 0 to 1 V, with levels
every 25 mV within 0.35 V of the operating point, vds 0.02 to 1.1 V), 5.3 GHz
`.ac` sweeps of the pair's terminal charges over a vgs-vds grid and of each
node at the operating point in both bands, and `.ac` sweeps of the drain over
vd (-0.6 to +0.6 V about vdd) at five vtune in both bands, three gate levels
and 4.9, 5.55 and 6.2 GHz, from which the loss is read as (G_pp - G_pn)/2.
The law is fitted over every sweep point, each weighted by the time the
oscillating device dwells near it (gate 0.68 of the drain in antiphase,
source 0.30 of it 80 deg ahead, drain amplitude 0.2 to 0.4 V, and a floor),
ratios read from transistor transients at points the row does not judge. The
bench prints the law's rms over the swing and its gm, gds and gmb against the
held device's operating point, which the fit does not use. A block check then
drives the held core's drains, gates and S2 ends with sinusoids at three
points away from the judged ones, on the transistors and on the model, and
prints the drain's capacitance and conductance errors (check_c_pct,
check_g_pct). Last, the bench runs the model top (`cells/tobquad.spice` with
the core instance replaced) and the transistor top at vtune 0.1, 0.6 and 1.1 V
in each range and prints freq_err_pct, the largest of the six frequency
errors. Its runs go three at a time, each ngspice on one thread; one corner
takes 780 to 1,010 s of CPU (`cpu_s`).

In the model bench of attempt 7 (2026-12-24, `runs/attempts/model_7.md`) the
row is met at tt (0.301 %) and slow (0.287 %) with errors of both signs, and
missed at fast (0.603 %, the top of the high range, every error there
negative); the CI run of 0538208 refitted it and read 0.306, 0.287 and
0.604 %. The block check's conductance row is met at every corner and its
capacitance row at none (0.36 to 1.55 % against 0.3 in that CI run). Seven attempts are
recorded in `runs/attempts/`; the last three, since the review, leave the
fast corner out of reach for this model, and the row stays open in
`signoff/pending` with its best figure. The band-swap fault is judged on
model_tt, a project row that holds the model to 0.5 % at tt alone.

`make model-map` (outside CI) fits the model at tt, tunes it to the edges and
centre of each band and maps phase error and image rejection against a
capacitance step on tank Q (0 to 2 %) and the S2 winding's voltage ratio (0.5
to 1.5 times); a 1 % step at each band's centre also runs on the transistors,
and the model's change must lie within 10 % of theirs. With the model of
attempt 7 it reads 4.4 % low at 5.25 GHz and 0.8 % low at 5.7875 GHz (run on
2026-12-24). The table is in `runs/model_map.md` and the plot in
`doc/plots/model_map.png`.

## Benches

Plain ngspice decks in `benches/`, each with a Python measurement as its post
(`python3 -m meas BENCH`). Oscillation starts from a 1 mV differential kick on
tank I. en and band come in through 1 kOhm with 50 ps edges, vtune through 10
kOhm, and each output carries 60 fF of cap_cmim per side.

| Bench | Runs | Prints |
|---|---|---|
| quad | each range at its band centre, 5.25 and 5.7875 GHz, by a secant search on vtune from the centre's vtune at the locked corner of the same supply | lead_deg, f_ghz, centre_err_mhz, swing_mvpp, vpeak_v, vds_peak_v, tail_i_ma, tail_q_ma, tail_buf_ma, idd_ma, vtune_v |
| tune | vtune 0.1 and 1.1 V in each range | f_low_min/max_ghz, f_high_min/max_ghz, lead_deg, vpeak_v, vds_peak_v |
| order | wrong sense at full swing in each range, enable from a 10:1 wrong-sense seed | lead_deg |
| order_change | band 0 to 1 and 1 to 0 while running, en low from 6 to 12 ns with a 10:1 wrong-sense seed in the gap | lead_deg |
| mismatch | one mismatch sample at vtune 0.788 V (5.25 GHz at tt with the drawn cells extracted) | err_deg, lead_deg |
| startup | in each range at vtune 0.1 V, an en-high run (25 ns) for the steady swing and frequency, then en rising at 0.5 ns (30 ns) | idd_off_ma (supply before en rises), t90_ns (tanks, then outputs), lead_deg, env_err_pct, freq_err_pct, tail_err_pct, vpeak_v, vds_peak_v |
| drive | secant search on vtune for 5.85 GHz in the high range, from its vtune at slow | swing_mvpp, f_ghz |
| pnoise | search for 5.25 GHz from its vtune at slow; pushing from iref at 90 and 110 uA; the open-loop copy's own vtune searched until it resonates at the carrier, then `.ac` and `.noise` there; `.noise` of the tail gates against iref | pn_1mhz_dbc (Leeson and bias parts summed), pn_leeson_dbc, pn_bias_dbc, pushing_mhz_per_ua, bias_noise_pa_rthz, f_open_ghz, ql, rp_ohm, noise_factor, amp_v |
| model (command) | fit of the model at the corner, the block check, then six transients on each top, three runs at a time | freq_err_pct, check_c_pct, check_g_pct, f_transistors_*, f_model_*, err_*, swing_ratio_*, fit_*, op_* and law_* (gm, gds, gmb), cpu_s |

t90 runs from en's 50 % point to the first half cycle at 90 % of the en-high
run's settled swing, for the later of the two tanks and separately for the
latest of the four outputs. From 20 ns after en the envelopes (1 ns blocks)
and the frequency are compared with the en-high run, and the three tails
(five cycles from 10 ns after en) with its mean.

`benches/blocks/` holds the buffer and bias block benches and `benches/headroom.sp` reads every tail's Vds - Vdsat at the operating point of the whole circuit. They run through `benches/crossings.toml` (`make blocks`, `make crossings`). headroom and the buffer's operating point (`buf_op`) probe devices, which the extracted netlists renumber, so they run on the schematic.

The core tails are read from the S2 winding currents and the buffer tail from its output levels, since the sg13_lv models report no current in a transient and the extracted devices cannot be probed.

## Packages

CI installs numpy, pytest and klayout (the GDS step) from the Python registry.
ngspice, Magic, Netgen, KLayout, the kit and `signoff` come with the machine.
