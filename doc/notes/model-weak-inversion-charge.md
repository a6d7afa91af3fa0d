# Model charge too large in moderate inversion

With the pair's charges built on the same inversion levels as its current, the
model still ran 0.3 to 0.6 % low at tt and fast at points the row does not
judge (band 0 and 1, vtune 0.35 and 0.85 V), and the block check read the
drain's capacitance 0.5 to 1.3 % off once the S2 ends were driven.

Cause: the law carried its current as the square of a softplus level, whose
corner width was fitted broad (about 0.09 V) to follow the current. That put
too much channel charge in weak and moderate inversion, so the gate-to-drain
transcapacitance came out about half again too large (dQd/dVg 13.4 against
8.7 fF at vgs 0.5 V, tt). The one slope factor n also carried the body effect,
and the source-driven current followed it.

Fix: EKV's charge relation. The normalised charges at the two ends solve
v = U_T (2q + ln q) by a fixed count of Newton steps, with U_T from the
temperature, and the current goes as q^2 + q. The gate slope n and the body
factor nb are fitted apart. At the same points the error came to -0.23 to
+0.10 % at tt and -0.29 to -0.17 % at fast, and at the judged points tt and
slow meet the row (runs/attempts/model_7.md). The law's gds and body effect
are still well off the transistors', and the row stays open at fast.
