# Buffer tail current spread across corners

With the buffer tails put in saturation (twenty 10u/1u fingers from a 10u/1u
diode, en switch above the tail), the tail current still ranged from 1.83 mA at
slow to 2.15 mA at fast, -8.6 % to +7.4 % of its 20:1 mirror.

Cause: sg13_lv devices have a large output conductance even at L = 1 um, about 3 %
per 100 mV of Vds. The buffer tail's Vds follows vdd less the input pair's Vgs,
0.31 V at slow and 0.52 V at fast, while the diode sits at its own Vgs, 0.51 V at
slow and 0.43 V at fast. The sink that copies the core diode and the PMOS mirror
feeding nb_buf add errors of the same sign, because their Vds also rise with vdd.

Fix: the en switch moved below the tail, where its drop of about 90 mV
degenerates the mirror, and the buffer diode (20u/0.8u) stands on a replica of
the switch. The tail is forty 10u/0.8u fingers to keep its Vdsat low under the
extra drop, the PMOS mirror is 80u/2u and the sink matches the core diode. In
oscillation the tail now reads 1.93 mA at slow, 2.01 mA at tt and 2.08 mA at fast,
with 70 mV above Vdsat at ss, 1.14 V, 85 C. The replica's width (0.98 um, not the
scaled 0.8 um) was set on these runs: a 1 um finger conducts less per um than the
switch's 8 um fingers.

Runs: `signoff sim signoff/tobquad.toml quad --corner tt|slow|fast` and
`signoff sim benches/crossings.toml headroom --corner ss_hot_low`, schematic.

Later, for the drawn buffers, the tail went to twenty 20u/0.8u fingers and the
buffer diode to one 20u finger, so that the extracted netlist holds fewer
instances, and the input pair to 6u fingers. The tail node rose by 35 mV and
the tail current by about 1 %, to 2.095 mA at fast in oscillation. A 1 um
replica switch brings it back: 1.93 mA at slow and 2.08 mA at fast, from the
same quad runs with the extracted core.
