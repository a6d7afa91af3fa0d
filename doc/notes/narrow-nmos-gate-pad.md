# Narrow inverter device and the large MIM in the bias layout

Two generator defaults failed on the drawn bias cell.

- The 0.5u/0.13u NMOS of the swb inverter failed DRC on its own. The kit's
  generator puts metal2 gate pads 0.105 um from the strip ends (M2.b), and
  pads left unconnected are under the minimum area (M2.d). It is drawn with
  `viagate 0 gtc 0 full_metal 0`, and its gate leaves on metal1.
- The cap_cmim generator clamps w and l to 30 um without a message, so the
  36.5 um vg capacitor came out smaller than the schematic's. It is drawn with
  `wmax 40 lmax 40`; the deck's largest MIM area (5625 um2) allows it.

Runs: `make layout-tobquad_bias` and `signoff run signoff/tobquad_bias.toml`
(SIGNOFF PASS).
