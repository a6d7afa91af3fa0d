# Bias noise referred past its own filter

The bias part of the phase noise is (K_I i_n)^2 / (2 fm^2), with the pushing
K_I = df/diref taken from two transients, that is at DC. The first form took
i_n as the input-referred density of `.noise v(xdut.nb_core) Iref` at 1 MHz.
That density is the tail-gate noise divided by the gain from iref at 1 MHz,
which the nb_core filter (pole near 370 kHz) has already cut by a factor of
three, so it undoes the filter. On the schematic at slow it reads 9.12
pA/rtHz, against 3.14 pA/rtHz that reaches the tails, and the bias part would
have come out 9.3 dB high.

Fix: the gate noise at 1 MHz is referred through the gain at DC, read at the
bottom of a sweep from 1 kHz as onoise over inoise. The measurement refuses a
sweep whose gain moves by more than 0.1 % between its first two points. Found
by checking the deck against the definition of K_I before the first full
run. The unit test puts 9 pA/rtHz through a 450 kHz pole and expects 3.69
pA/rtHz at 1 MHz.

Runs: `signoff sim signoff/tobquad.toml pnoise --corner slow --schematic`.
