# Buffer layout: strip offsets and a device probe on the extracted cell

The first drawn buffer failed DRC and LVS, and its block bench would not run
on the extraction.

- The tail row's strip positions were computed 0.15 um off the generator's, so
  the via2 cuts sat half off their metal2 strips (V2.c1), and the generator's
  full-length strip metal came within 0.1 um of the gate bars (M2.b). The
  strips now start at -nf/2 times the pitch, as in the core's tail array, and
  the tail is drawn with its strip vias at 95 %.
- The en switch's drain cut ran below the device, where Magic's via2 painted
  metal2 onto the en gate route: en and tail_low were one net. The cut now
  stays inside the strip.
- The buffer bench read the tail's Vds and Vdsat through a device probe, which
  the extracted netlist does not have (its devices are renumbered), so ngspice
  stopped. The operating point moved to its own bench, buf_op, which runs on
  the schematic; the pole, swing and input capacitance stay in buf and run on
  the extraction.

On the extraction the buffer's pole is 12.95 GHz at tt against 14.9 GHz on the
schematic, the swing 686 mVpp and the input capacitance 46.9 fF.

Runs: `make layout-tobquad_buf` and `signoff run signoff/tobquad_buf.toml`
(SIGNOFF PASS).
