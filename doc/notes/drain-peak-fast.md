# Drain peak above 1.6 V once the tails were restored

With the core tails in saturation at the full 3.2 mA (units of 40u/2u, 32:1), the
drain peak at fast, band 1, vtune 1.1 V, was 1.636 V against the 1.6 V row. At
2.75 mA it was still 1.579 V.

Cause: the peak is the drain against ground, vdd plus the upper half swing, and
the swing is set by the tail current. At fast the supply is 1.26 V and the tank
loss lowest. A tail in saturation also gives a little more swing per mA than the
triode tails it replaced.

Fix: the mirror ratio is 25 (eight 30u/2u units against a 9.6u/2u diode), so each
tail carries 2.5 mA. The peak is 1.555 V at fast and the pair Vds 0.623 V. Start-up
and drive keep wide margins: t90 is 3.4 ns at slow and drive 659 mVpp at slow.

Runs: `signoff sim signoff/tobquad.toml tune --corner fast`, startup and drive at
slow, schematic.
