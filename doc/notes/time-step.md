# A larger time step moves the frequency

To shorten CI we tried a 4 ps step in place of 2 ps on the model bench's
transistor top at tt (the 16 ns transient with its 1 mV kick, same deck
otherwise). The frequency moved by -0.40 % at band 0, vtune 0.1 V (4.9742 to
4.9542 GHz) and by -0.18 % at band 1, vtune 1.1 V (6.0605 to 6.0497 GHz),
against the 0.02 % that a step change may cost. The run took 33 s of user
CPU against about 65 s.

Cause: method=gear is second-order backward differentiation, whose phase
error grows as the square of omega h. At 4 ps a 5 GHz period has 50 points,
and the numerical lag lowers the frequency by a few tenths of a per cent.

Fix: none. Every transient keeps its 2 ps step. CI time came down instead
from fewer runs (band searches that start at their corner's vtune, the S2
fault on the tune bench), from the order cases split over two benches, from
the model bench's runs three at a time and from the configurations running
side by side.
