# Buffers starved after enable

After enable the outputs reached 90 % of their steady swing only 8 to 10 ns
after en. On the schematic at tt, nb_buf fell from 0.446 to 0.209 V at en and
was back only after tens of ns, helped on its way by the core's own kick, which
reached nb_buf through the buffer reference.

Cause: the buffer's en switch sat below the tail. With en low the tail's source
floated up to about 0.58 V and its channel vanished; at enable the four tails
drew their whole channel charge from nb_buf, which only the 100 uA PMOS mirror
recharges. The off state also depended on leakage, so a short en-low gap
left a different charge than a long one.

Fix:

- The en switch (160u/0.13u) moved above the tail, so the tail rests at
  Vds = 0 with a defined state, as the core tails do. The old switch stays
  below the tail with its gate on vdd, so the mirror keeps its degeneration and
  its replica in the bias cell. The tail keeps 84 mV above Vdsat at ss,
  1.14 V, 85 C (buf_op, schematic).
- A dummy of thirty-nine 20u/0.8u fingers on nb_buf, driven from enb like the
  core's. Moving the switch alone turned the 0.24 V dip into a 0.23 V rise.
- The buffer reference is a 1:4 mirror into an 80u/0.8u diode (400 uA), which
  settles nb_buf in a few ns, and the sink that feeds it takes its gate from
  the diode before the core filter, so nb_core's transient stays out.

The dummy count leaves +0.3 to +4.7 mV on nb_buf 10 ns after en across the
corners with a 1:1 mirror and under 1 % of tail current with the 1:4 one.

Runs: exploration decks outside the project (kick bench, no oscillation,
schematic, tt, slow, fast and ss, 1.14 V, 85 C); `signoff sim
signoff/tobquad.toml startup`, schematic and extracted.
