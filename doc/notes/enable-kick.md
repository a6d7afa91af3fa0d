# Enable kicked the core bias

At enable the core tails ran at 1.8 times their current for about 200 ns. On
the schematic at tt, nb_core jumped from 0.548 to 0.68 V within 2 ns of en and
the I tail read 4.5 mA 10 ns later against 2.5 mA. The start-up bench took the
decaying envelope as final, so t90 was judged against 1.7 times the steady
swing.

Cause: with en low the tail units sit at Vds = 0, in triode with a full
channel. When the en switches close, the units saturate and their gates give
back about a third of the channel charge. nb_core holds only the tail gates
(7.5 pF) and sheds the charge through the 10 kohm filter, so it rose by about
half the units' overdrive and recovered with 75 ns.

Fix, in the bias cell:

- A dummy of sixteen 10u/2u fingers, the tail unit's own finger, as a MOS
  capacitor on nb_core with its source and drain on enb. Its channel forms as
  enb falls and takes the charge back. The finger width matters: the same
  160 um as one wide finger takes noticeably more charge, because the kit's
  model gives wide fingers a lower threshold. Thirteen fingers left +6.8 mV
  on nb_core at tt, sixteen leave +0.9 mV.
- A 200u/10u MOS capacitor (24 pF) on nb_core, which dilutes what the dummy
  leaves at other corners and lowers the filter's pole to about 450 kHz.
- en now drives two inverters in the bias cell. enb drives the dummies and
  en_sw the core and buffer switches, 0.2 ns after en.

On the kick bench (no oscillation, schematic) every core tail is within 0.3 %
of its DC current 10 ns after en at tt, slow, fast and ss, 1.14 V, 85 C; in the
start-up bench with the drawn cells extracted the worst is 0.9 % at slow.

Runs: exploration decks outside the project (nb_core, nb_buf and the tail
currents for 200 ns after en, no kick); `signoff sim signoff/tobquad.toml
startup --corner tt,slow,fast`, schematic and extracted.
