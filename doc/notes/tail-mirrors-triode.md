# Core and buffer tails in triode

The first circuit's tails were out of saturation. The core tail units (eight
8u/1u per tail) sat 47 mV below Vdsat at tt, 98 mV at slow and 197 mV at ss,
1.14 V, 85 C. Each core tail gave 2.90 mA at tt and 2.71 mA at slow instead of
the 3.2 mA of its 32:1 mirror, and each buffer tail 1.76 and 1.58 mA instead of
2.0 mA. The currents were set by headroom and supply, not by iref.

Cause: the core en switch (40u/0.13u) dropped 0.26 V, not the 50 mV its comment
claimed, and a 2u/1u finger at 100 uA needs a Vdsat of 0.43 V at tt and 0.52 V at
ss, 85 C. The pair sources leave 0.53 V (slow) to 0.65 V (tt) for switch and tail
together. The buffer tail was in saturation by Vdsat, but its 0.5 um fingers copied
the bias diode at a Vds 0.2 V lower, and the sink and PMOS mirror that feed nb_buf
lost another 6 to 9 %.

Fix: the core units are 30u/2u in 10u fingers (Vdsat 0.26 V at slow, 0.36 V at
ss, 85 C) under a 120u en switch that drops 0.12 V. The core units now keep
0.160 V above Vdsat at slow and 0.099 V at ss, 1.14 V, 85 C. The buffer changes
are in the buffer mirror note.

Runs: `signoff sim benches/crossings.toml headroom --corner slow` and `--corner
ss_hot_low` (operating point of the whole circuit, schematic), before and after.
