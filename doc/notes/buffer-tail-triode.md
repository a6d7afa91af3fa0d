# Buffer tail out of saturation

The first buffer (12 um input pair, tail of twenty 2u/1u units) had its tail
0.1 to 0.18 V below saturation at every corner. Its current was still near 2 mA
only because the bias block copied the same drain voltage into its reference.

Cause: the inputs sit at vdd, so the tail node is vdd less an input Vgs with body
effect, about 0.25 V at slow, under the 0.43 V Vdsat of a 1 um unit.

Fix: a 24 um input pair (lower Vgs, 40 fF per input, counted in the tank), an
80u/0.5u tail with its own en switch in series, and a 4u/0.5u reference in the
bias block. The tail is now 0.05 V into saturation at slow and nb_buf stays
biased, so the buffers start with the core. The bias block lost its boost and
window logic, which only existed to recharge nb_buf quickly.

Runs: `make blocks` (buf bench at tt; slow and fast by editing the model lines).
