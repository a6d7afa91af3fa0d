Design review
=============

The plan was reviewed before and during the first circuit. The first round
found DR1 to DR9 by working cases by hand. R1 to R4 came later, also from
reading, and were checked against the first transistor-level circuit. After
that circuit landed, the plan for layout and model was reviewed again (DR10 to
DR14), partly from the landed circuit's operating point. A third round read the
drawn and extracted circuit, the model and the waveforms of a CI run (DR15 to
DR22), W1 came from reading a later CI run's waveforms and W2 from shortening CI. Each case is listed with the fix we made and the test or run that covers
it.

A run named "signoff" is ``signoff run signoff/tobquad.toml``, which simulates
the extracted core, buffers and bias inside the schematic top; "signoff core" is ``signoff run
signoff/tobquad_core.toml``; "make crossings" records its output in
``runs/crossings.md``. DR1 to R3 were first closed on the schematic with
estimated wire loads; since the cells were drawn, the rows that cover them run
on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A fixed bank shrinks the low range's fractional tuning; a varactor sized
       for the high range left cover_low_top 15 MHz short at slow.
     - serious
     - The varactor is sized for the low range. On the extracted core,
       after re-centring (DR12) and with the buffers and bias drawn, the least
       margin at a locked corner is 1.9 % (high top, slow, 5.961 GHz).
     - tune bench, every corner (signoff); crossings (R2)
   * - DR2
     - lo180 and lo270 are lo0 and lo90 inverted, so a tank error reads +e, -e,
       +e, -e and the signed worst pair turned a fixed error into spread.
     - serious
     - The 90-180 and 270-0 deviations are negated before the worst pair is
       taken.
     - test_meas.py (four phases, +3 deg, +/-0.2 deg skews); mismatch bench
   * - DR3
     - Both senses of rotation solve the coupled tanks; a kick on tank I alone
       seeds both, and a bimodal design would pass.
     - serious
     - The S2 current is given a 30 degree lag by a series rsil at each S2 end
       and a 1 pF MIM across the pair's sources, so the Q-leading mode has less
       loop gain and is unstable even at full swing (R1).
     - order bench (5 cases), order and order_tune rows, every corner
   * - DR4
     - A dead oscillator rings down near 90 degrees and could pass the
       frequency and phase rows.
     - serious
     - A waveform is an oscillation only with at least 50 mV settled amplitude
       and an envelope over its last 3 ns within 5 % of the 3 ns before;
       otherwise no figure is printed.
     - test_meas.py (1 mV ring-down, growing envelope refused)
   * - DR5
     - At fixed current gm falls with temperature, so start-up is worst at ss,
       1.14 V, 85 C, not cold.
     - serious
     - Pairs of 192 um in moderate inversion with gate winding ratio 0.63.
       With the extracted cells and the saturated tails, t90 is 3.4 ns at slow
       and 4.6 ns at ss, 1.14 V, 85 C.
     - startup bench (signoff; make crossings, ss_hot_low)
   * - DR6
     - Matched tails need large gates, which slowed enable.
     - serious
     - nb_core stays biased; en switches sit in series above the core and
       buffer tails (DR15, DR16). Each core tail is eight repeated 30u/2u
       units (480 um^2); the quadrature error is 0.76 deg at mean + 3 sigma
       over 30 samples with the extracted cells.
     - mismatch bench (30 samples), startup bench
   * - DR7
     - The plan's 2.0 V device limit was a breakdown, not a rating.
     - minor
     - Rows hold every core terminal pair to 1.6 V and the pairs' Vds to
       1.5 V, both ranges, mid and both ends of tuning.
     - device_voltage, device_vds and their _tune rows, every corner
   * - DR8
     - MOS capacitance is smallest at slow, MIM largest.
     - minor
     - Counted in the tuning margin.
     - tune bench, every corner
   * - DR9
     - A secant search for 5.85 GHz could leave the vtune range.
     - minor
     - vtune is clamped to 0.1 to 1.1 V and no figure is printed off
       5.85 +/- 0.02 GHz.
     - drive bench at slow
   * - R1
     - A 10 % gain advantage leaves the wrong sense stable at full swing while
       sin(phi) < m; the plan's order bench seeded it only 2:1 and small.
     - serious
     - Held: with the first core the wrong sense started at full swing stayed
       at -90 deg. Fixed by the S2 phase network (DR3). The order bench now
       starts each range in the wrong sense at full swing and nudges it, and
       also enables from a 10:1 wrong-sense seed.
     - order bench, cases 1, 2 and 5
   * - R2
     - At the crossings ff/wcs and ss/bcs the MIM and MOS shifts add, and no
       planned run covered them.
     - serious
     - Held for the plan's margins. With the drawn cells extracted every
       coverage row is met at ff/wcs and ss/bcs, -20 and 85 C; the least
       margin is 0.8 % (5.109 GHz against 5.15 at ss, bcs, 85 C). Headroom,
       the block benches, order, drive and five mismatch samples run at the
       crossings too; the extracted buffer's output pole (a typical-corner
       budget of 12 GHz) reads 9.2 to 9.5 GHz at the hot crossings, where
       drive is still met.
     - make crossings (runs/crossings.md)
   * - R3
     - Tank swing set by current reaches 1.65 V on the drains at fast, and no
       row held the device limit.
     - serious
     - Held for the plan. Each tail is 25 units of the 100 uA reference
       (DR13), and the S2 network's loss keeps the swing down; project rows
       bind the device voltages at every corner. The largest is 1.575 V at
       fast, top of tuning, with the extracted cells.
     - device_* rows (signoff)
   * - R4
     - Rows required on extracted transistors were planned only in a
       schematic configuration.
     - serious
     - The core, buffer and bias cell are drawn (layout/). Each has an analog
       configuration that runs DRC, LVS, extraction and one row; the whole
       circuit's configuration simulates every bench with all three extracted,
       and signoff judges every row on the extracted netlists. The
       transformers are lumped models with no layout.
     - signoff core, signoff/tobquad_buf.toml, signoff/tobquad_bias.toml;
       signoff
   * - DR10
     - A model that switches its bank from sw and swb cannot see sw and swb
       swapped in the bias, so the band-swap fault would not move the model
       row.
     - serious
     - The model takes the band pin and switches its bank by the pin's
       intended sense (band = 0, bank on); its fit drives the core's sw and
       swb from the bench, so the bias's sw and swb reach no fitted figure.
       With the fault planted in a copy the model bench at tt reads 7.94 %
       (the transistors run in the other range). signoff cannot judge the
       fault while the model row misses at fast without it, so it is pending.
     - fault band_swapped in signoff (tests/faults/band_swapped.patch),
       pending; the patched copy's model bench at tt
   * - DR11
     - A model fitted from drain C-V sweeps alone reads about 3 % high,
       because the gate load through S1 and the Miller share of Cgd move the
       frequency.
     - serious
     - The model carries each pair device's gate, drain and source charges
       (a Ward-Dutton channel charge with the gate-drain transcapacitance),
       the overlaps, the gate wiring and the source MIM, fitted from 5.3 GHz
       sweeps of the drain, gate and source nodes. Met at tt (0.419 %) and
       slow (0.393 %); fast reads 0.765 % at the top of the high range and is
       listed in pending with four recorded attempts.
     - model row in signoff; runs/attempts/model_*.md
   * - DR12
     - Extracted devices lose the schematic's estimated overlap, while Magic
       adds the wiring, so the tanks move away from their bands.
     - serious
     - Re-centred from frequency with dC = 2 C dF/F. The drawn wiring
       outweighed the lost overlap: the extracted tanks first ran 4 to 9 %
       low, so the fixed MIM went from 13.8 to 10.1 um and the bank MIMs from
       13.8 to 14.8 um. At tt the extracted core then tunes 4.993 to 5.601 GHz
       and 5.321 to 6.075 GHz.
     - tune bench, every corner, extracted (signoff); make crossings
   * - DR13
     - The en switches dropped 0.24 V, so the tail mirrors ran in triode and
       their currents followed headroom and supply, not iref.
     - serious
     - Core tails of eight 30u/2u units in 10u fingers under a 120u en switch,
       25 times a 9.6u/2u reference (2.5 mA, set against the 1.6 V drain peak
       at fast); buffer tails of twenty 20u/0.8u fingers on an always-on
       degeneration device with a replica under their diode, the en switch
       above them (DR16). Rows hold
       each core tail and one buffer tail within 5 % of the mirror ratio at
       every corner.
     - tail_i, tail_q, tail_buf rows (signoff); headroom bench at slow and at
       the crossings (make crossings)
   * - DR14
     - quad ran at vtune 0.6 V, below both bands, so the function, power and
       device rows were judged off-band.
     - minor
     - quad runs each range at the centre of its band; since DR21 it searches
       for the vtune at each corner.
     - quad bench, every corner (signoff)
   * - DR15
     - With en low the core tail units sit at Vds = 0; at enable they give
       back part of their channel charge to nb_core, which recovered through
       10 kOhm with 75 ns. The core ran at 1.8 times its current for about
       200 ns, and start-up was judged against that decaying envelope.
     - serious
     - A MOS-capacitor dummy of sixteen tail-unit fingers on nb_core takes the
       charge back as enb falls, a 24 pF MOS capacitor dilutes what is left
       (filter pole 450 kHz), and two inverters in the bias cell drive the
       dummies and the switches. Start-up is judged against an en-high run of
       the same bench. Extracted, every tail is within 0.61 % of that run's
       10 ns after en, the envelopes within 0.66 % and the frequency within
       0.014 % from 20 ns on, the drains at most 1.509 V during start-up;
       t90 is 4.9 to 7.3 ns (CI run of 0538208; doc/notes/enable-kick.md).
     - startup bench, rows startup_time, startup_settled,
       startup_frequency, startup_tails and startup_device_* (signoff);
       startup at the crossings (make crossings)
   * - DR16
     - The buffer's en switch sat below its tail, so at enable the four tails
       drew their channel charge from nb_buf, fed by 100 uA; the outputs
       reached 90 % of their swing only 8 to 10 ns after en.
     - serious
     - The en switch moved above the tail, the old one stays below it
       always on (degeneration), a dummy of eighteen 40u/0.8u fingers on
       nb_buf is driven from enb, and nb_buf is fed 400 uA through a 1:4
       mirror from a sink ahead of the core filter. Extracted, the outputs
       reach 90 % of the en-high swing in 4.9 to 7.1 ns at the locked corners
       (doc/notes/buffer-enable-starved.md).
     - startup bench (t90 of the four outputs, startup_tails), every corner
       (signoff); startup at ss, 1.14 V, 85 C (make crossings)
   * - DR17
     - The routes that carry the quadrature coupling had no inductance; 300 um
       of TopMetal2 is 0.15 to 0.5 nH of loop beside a 0.2 nH S2 winding.
     - serious
     - The top's routes between coils and core are a subcircuit with each
       S2 end and tail tap's estimated partial inductance (Grover's bar
       formula, 0.31 and 0.19 nH), the coupling of the two ends of a pair
       (0.7, loop 0.19 nH), Rparasitic with the skin effect and the wire
       capacitance split between the ends. L and K are plain SPICE elements,
       since the kit has no inductor. Extracted, I leads Q by 90.02 to
       90.03 deg in quad, tune and order at every corner.
     - quad, tune and order benches, every corner (signoff)
   * - DR18
     - The phase-noise estimate left out the bias noise, which reaches the
       tails through frequency pushing, and read an open-loop copy resonating
       4 % above the carrier.
     - serious
     - pnoise measures pushing from two transients at iref 90 and 110 uA and
       the noise current at iref that reaches the tail gates at 1 MHz, adds
       the bias part to Leeson's, puts the open-loop copy's own vtune on the
       carrier and refuses a copy more than 0.1 % off it. Extracted at slow:
       -108.93 dBc/Hz (Leeson) and -121.62 dBc/Hz (bias), -108.70 in all.
     - pnoise bench at slow (signoff); tests/test_pnoise.py
   * - DR19
     - The model's current law was fitted over vds 0.2 to 0.8 V while the
       devices swing into deep triode, the tank loss was one constant, and
       the fit windows had moved between attempts after reading the judged
       points; the model's swing ran 4 to 9 % high at fast.
     - serious
     - EKV's charge relation for each pair device (q from 2q + ln q, U_T
       from the temperature, the slope n and the body factor nb apart), its
       charges the Ward-Dutton partition of the same q, fitted over every
       sweep point with weights fixed from the swing's dwell before any judged
       run; the loss as series resistance behind its capacitances, read at
       4.9 and 6.2 GHz as (G_pp - G_pn)/2; the drain charge fitted at three
       gate levels; the block check with the S2 ends driven in quadrature.
       The row is met at tt (0.301 %) and slow (0.287 %) with errors of both
       signs and missed at fast (0.603 %), out of reach after attempts 5 to 7
       (runs/attempts/model_7.md, pending). The block check holds G within
       0.83 % and misses C (0.36 to 1.54 % against 0.3, pending).
     - model row, model_tt and rows model_check_c, model_check_g, every
       corner (signoff)
   * - DR20
     - The model's phase-error map read a 1 % tank step 18 % low against the
       transistors (2.35 against 2.87 deg).
     - serious
     - The model of DR19; the map's transistor check now runs a 1 % step at
       each band's centre and holds the model to 10 % of the transistors'.
       With the model of attempt 7 at tt it reads 2.610 against 2.730 deg
       at 5.25 GHz (-4.4 %) and 3.187 against 3.213 deg at 5.7875 GHz
       (-0.8 %).
     - make model-map (runs/model_map.md)
   * - DR21
     - quad ran the tt vtunes at every corner, off-band at slow and fast.
     - minor
     - quad searches each band's centre (5.25 and 5.7875 GHz) by secant
       steps from the centre's vtune at the locked corner of the same supply
       and prints its distance from the centre, which the project row
       quad_centre holds to 20 MHz.
     - quad bench, every corner (signoff); test_meas.py
   * - DR22
     - The order bench's fifth case inherited the second's quarter period,
       the en restart began from a tank still ringing with I leading, and only
       the 0 to 1 band change ran.
     - minor
     - Each case starts from the same parameters; the restart holds en low
       for 6 ns and seeds the wrong sense 10:1 in the gap (the lead reads
       about -93 deg as the tails return); a sixth case changes band 1 to 0,
       whose bank takes about 15 ns to come in. The starts and the changes
       run as two benches so that their runs share the machine.
     - order and order_change benches, three cases each, every corner
       (signoff)
   * - W1
     - Read from the CI run's waveforms (6e93048): at mid-tuning the
       frequency still falls at the end of every record (about 0.06 % per
       3 ns at 20 to 25 ns), because vtune, fed through 10 kOhm, returns from
       the varactors' start-up charge with about 12 ns.
     - minor
     - None yet: longer records would cost CI time, and moving the loop
       filter's capacitor onto the pin would change the plan's bench
       impedance. quad's and pnoise's carriers would settle 0.2 to 0.4 %
       lower (doc/notes/vtune-recovery.md).
     - signoff/pending (vtune_recovery)
   * - W2
     - Found while shortening CI: with gear at 2 ps every transient's
       frequency lagged the step-converged value by 0.14 to 0.21 % (tt, from
       trapezoidal runs at 2 and 1 ps), and a 4 ps gear step lagged 0.5 %.
     - minor
     - Every transient now runs trapezoidal at 4 ps: a lag of 0.13 to
       0.20 %, no more than before at any point tried, for about 30 % less
       CPU; peaks are read at the vertex through their samples. The move
       against the former setting, +0.057 % at band 1, vtune 0.869 V, misses
       the 0.02 % asked of a step change (doc/notes/time-step.md).
     - scratch copies of quad's deck at tt (2026-12-24); `make step-check`
       (benches/step.sp; its first run voided, doc/notes/time-step.md); signoff/pending (time_step)
   * - D1
     - No power-up order was stated. en raised with iref misses the 10 ns
       start-up row.
     - minor
     - Datasheet and README state the order.
     - No bench runs another order. The start-up bench runs the stated one
       (signoff).
