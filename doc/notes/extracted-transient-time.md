# Extracted transient over its CPU budget

One 30 ns transient of the whole circuit with the extracted core takes 68.3 s
of CPU at tt on one thread, against the 60 s budget. The schematic took 23 s.

Cause: the extraction gives one PSP instance a finger, 256 in the core against
56 schematic instances. Fingers were widened where that was safe (12 um pair
fingers, 5 um varactor fingers, 10 um bank switch fingers), but 32 of the 256
are dummies with every terminal on vss, and the 16 tail units and both en
switches stay in 10 um fingers (72 instances). Single 30 um tail fingers cut the
netlist to 198 instances and the transient to about 50 s, but broke the mirror
ratio (tail-finger-width.md), so they were withdrawn.

Not fixed. The whole sign-off run takes 13 min of wall time on 8 cores, well
inside CI's aim, so the budget miss costs CI little. The next cuts would be the
en switches in 30 um fingers (16 instances; a switch is not matched to the
reference) and a reference diode and tail units in wider matching fingers.

Runs: the quad deck that `signoff run signoff/tobquad.toml` wrote at tt, cut to
one 30 ns transient in band 0, `ngspice -b` with `rusage all`.

With the buffers and bias drawn too, the whole circuit simulates 409
extracted instances (256 in the core, 34 in each buffer with its four dummies,
17 in the bias), and the same 30 ns transient took 84.5 s of user CPU
(`/usr/bin/time`) at tt on one thread, while other runs shared the machine.
The buffers were drawn in wide fingers first (6u pair fingers, 20u tail
fingers) to hold that growth to 153 instances; in the schematic's first
fingers they would have added 357.
