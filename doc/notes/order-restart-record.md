# Order restart still growing at the end of its record

With the en-low gap moved to 6 to 12 ns and a 10:1 wrong-sense seed in it, the
order bench's fourth case gave no figure at ff, wcs, 1.14 V, 85 C and at ss,
wcs, 1.14 V, 85 C: the envelope of lo0 read 262 and then 340 mV over the last
two 3 ns windows (297 and 356 mV at the second), and the measurement refused
an oscillation that had not settled. tt, slow and fast gave 90.02 deg.

Cause: the restart grows from 10 mV, and at 85 C and 1.14 V its growth rate
is about 0.9 per ns in the low range, so it needs about 10 ns to settle; the
25 ns record left it 13 ns.

Fix: that case runs 35 ns, as the band change from 1 to 0 does.

Runs: `make crossings` (ffw_hot and ss_hot_low, order), then the two runs again
with `tools/crossing.sh` after the fix.
