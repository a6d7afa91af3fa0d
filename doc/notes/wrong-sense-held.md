# The Q-leading mode held at full swing

The first core coupled the tanks through the S2 windings alone (0.2 nH, k = 0.7,
straight into the pair sources). A 1 mV kick on tank I settled with I leading, and
so did a 2:1 wrong-sense seed. Started at full swing in the wrong sense (kicks of
0.4 pC on tank I and, a quarter period later, on tank Q with the opposite sign),
it stayed at -90 degrees for the whole 20 ns, 10 % below the right mode's
frequency.

Cause: the S2 path had almost no phase of its own. The pair current through S2
couples into the other primary in phase, so the only phase that separates the two
modes is the primaries' own loss (about 6 degrees at Q = 10). That is less than
the coupling strength, and a limited oscillator keeps whichever mode it is in.

Fix: a 9.2 ohm rsil in series with each S2 end and a 1.0 pF MIM across the pair's
sources. Together they give the S2 current an RC lag of about 30 degrees, which
costs the Q-leading mode loop gain. The same full-swing wrong-sense start now
turns round within 3 ns and settles near 90 degrees by 4 ns in both ranges at
tt, slow and fast. Reversing both S2 polarities reverses the winner, which
confirms the mechanism.

Runs: exploration decks outside the project (S2 network off and on, both
polarities); order bench cases 1 and 2 in `signoff run`.
