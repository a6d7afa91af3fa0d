# tobquad

tobquad is a 5 GHz quadrature LO core for a WLAN receiver on IHP SG13G2 at
1.2 V. Two cross-coupled sg13_lv NMOS VCOs are locked in quadrature by two
trifilar transformers, with no coupling transistors: each transformer's third
winding drives the other VCO's sources. A band pin selects 5.15 to 5.35 GHz or
5.725 to 5.85 GHz, and four CML buffers give 0, 90, 180 and 270 degrees into a
mixer.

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

## Results

All figures below come from one whole run, `signoff run signoff/tobquad.toml`
on 2026-12-23, whose table is kept in `runs/tobquad_signoff.md`. Every figure
is from the schematic (transistors with estimated wire loads); none is from an
extracted layout or from the model yet. Corners: tt (27 C, 1.2 V), slow (ss,
wcs, -20 C, 1.14 V), fast (ff, bcs, 85 C, 1.26 V).

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_tt, I leads Q at the outputs | 86 to 94 deg | 90.00 deg | tt | schematic |
| function, every corner | 86 to 94 deg | 90.01 deg | slow | schematic |
| cover_low_bottom | at most 5.15 GHz | 5.046 GHz | fast | schematic |
| cover_low_top | at least 5.35 GHz | 5.413 GHz | slow | schematic |
| cover_high_bottom | at most 5.725 GHz | 5.370 GHz | fast | schematic |
| cover_high_top | at least 5.85 GHz | 5.953 GHz | slow | schematic |
| quadrature, mean +/- 3 sigma, 30 samples | +/-4 deg | 1.93 deg | tt | schematic |
| quadrature_stretch | +/-2 deg | 1.93 deg | tt | schematic |
| startup_time | at most 10 ns | 5.13 ns | slow | schematic |
| startup_order | 45 to 135 deg | 90.00 deg | tt | schematic |
| drive, least of four buffers at 5.85 GHz | at least 400 mVpp | 493 mVpp | slow | schematic |
| power, supply current | at most 20 mA | 13.19 mA | tt | schematic |
| phase_noise, Leeson estimate at 1 MHz | at most -105 dBc/Hz | -108.9 dBc/Hz | slow | schematic (estimate) |
| phase_noise_stretch | at most -112 dBc/Hz | -108.9 dBc/Hz, missed | slow | schematic (estimate) |
| model, frequency against transistors | at most 0.5 % | not built | | pending |
| mismatch_order (project), I leads Q in every sample | 86 to 94 deg | 89.27 to 91.49 deg | tt | schematic |
| order (project), wrong-sense starts and restarts | 86 to 94 deg | 90.02 deg | slow | schematic |
| order_tune (project), both ends of tuning | 86 to 94 deg | 90.00 deg | fast | schematic |
| device_voltage_tune (project), largest terminal pair | at most 1.6 V | 1.584 V | fast | schematic |
| device_vds (project), pair Vds | at most 1.5 V | 0.764 V | slow | schematic |

The coverage and start-up rows were also run outside CI at the crossings where
the MIM and MOS shifts add (ff/wcs and ss/bcs at -20 and 85 C) and at ss and ff,
1.14 V, 85 C; every row was met, with the least margin 0.4 % on cover_low_top
at ff/wcs/-20 C (`make crossings`, output kept in `runs/crossings.md`).

The phase-noise figure is Leeson's equation in Lee and Hajimiri's form, with
the loaded Q and Rp of the tank from `.ac`, the noise factor from `.noise` with
the loop opened at the gates, and the swing from a transient. ngspice has no
periodic noise analysis, so it is an estimate and is reported as one. The
mismatch rows run at the typical corner only.

The longest transient is the pnoise bench's 20 ns record, which carries the
open-loop copy beside the circuit: 27.9 s of CPU at tt. A 30 ns transient of the
whole circuit alone took 23.3 s at slow. Both were read with ngspice's `rusage`
on one thread, from the decks that `signoff sim` wrote. One whole CI run,
`.ci/run` in a fresh clone with an empty HOME, took 212 s of wall time on this
8-core machine, most of it the sign-off run (203 s for the spec check).

## Use

The main job runs both ranges at mid tuning at the typical corner and prints
frequency, lead of I over Q, swing and supply current:

    make quad

The measurement code's tests:

    make test

`make sim BENCH=tune CORNER=slow` runs one bench at one corner, and `make
signoff` runs every configuration as CI does.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run
signoff/tobquad.toml` simulates every bench at every corner of the locked
limits (`signoff/tobquad.limits.toml`, an equal copy of the locked file) and
judges each row. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN
means that everything that failed is on `signoff/pending`, which also lists the
parts of the specification not built yet; CI prints it.

## Pins

| Pin | Kind | Level |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V; -20 to 85 C |
| iref | input current | 100 uA into a diode-connected NMOS |
| en | CMOS input | 1 = on; 0 = every tail off |
| band | CMOS input | 0 = low range 5.15 to 5.35 GHz, 1 = high range 5.725 to 5.85 GHz |
| vtune | analog input | 0.1 to 1.1 V, varactor sources and drains only |
| lo0_p/n, lo90_p/n, lo180_p/n, lo270_p/n | CML outputs | at least 400 mVpp differential into 60 fF per side |

## Blocks

| Cell | Holds |
|---|---|
| `cells/tobquad_core.spice` | pairs I and Q (192u/0.13u), tails of eight repeated units with en switches, inversion-mode varactors, range bank, fixed MIM, S2 phase network (9.2 ohm rsil per S2 end, 1 pF across the sources) |
| `cells/tobquad_xfmr.spice` | trifilar transformer, lumped: primary 1.2 nH, gate winding 0.75 nH (k 0.8), source winding 0.2 nH (k 0.7), each two coupled halves, Q = 10 at 5.25 GHz |
| `cells/tobquad_buf.spice` | CML stage: 24u input pair, 150 ohm rsil loads, 2 mA tail with an en switch |
| `cells/tobquad_bias.spice` | iref diode and filter to nb_core, buffer reference through a PMOS mirror, vg filter, band inverters |
| `cells/tobquad.spice` | top level: two transformers, core, four buffers, bias, estimated wire loads |

The buffers carry their own en switch, so nb_buf stays biased and the bias block
has no en pin. No block has a feedback amplifier or a self-biased loop: every
current is mirrored from iref.

## Benches

Plain ngspice decks in `benches/`, each with a Python measurement as its post
(`python3 -m meas BENCH`). Oscillation starts from a 1 mV differential kick on
tank I. en and band come in through 1 kOhm with 50 ps edges, vtune through 10
kOhm, and each output carries 60 fF of cap_cmim per side.

| Bench | Runs | Prints |
|---|---|---|
| quad | both ranges at vtune 0.6 V | lead_deg, f_ghz, swing_mvpp, vpeak_v, vds_peak_v, idd_ma |
| tune | vtune 0.1 and 1.1 V in each range | f_low_min/max_ghz, f_high_min/max_ghz, lead_deg, vpeak_v, vds_peak_v |
| order | wrong sense at full swing in each range, band change at 12 ns, en low 2 ns at 10 ns, enable from a 10:1 wrong-sense seed | lead_deg |
| mismatch | one mismatch sample at vtune 0.775 V (5.25 GHz at tt, from the pnoise search on the schematic) | err_deg, lead_deg |
| startup | en rising at 0.5 ns in each range, vtune 0.1 V | t90_ns, lead_deg |
| drive | secant search on vtune for 5.85 GHz in the high range | swing_mvpp, f_ghz |
| pnoise | search for 5.25 GHz, then `.ac` and `.noise` on an open-loop copy | pn_1mhz_dbc, ql, rp_ohm, noise_factor, amp_v |

`benches/blocks/` holds the buffer and bias block benches (`make blocks`).

## Packages

CI installs numpy and pytest from the Python registry. ngspice, the kit and
`signoff` come with the machine.
