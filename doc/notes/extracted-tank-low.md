# Extracted tanks tuned 4 to 9 % low

The first extraction of the drawn core tuned 4.709 to 5.207 GHz in the low
range and 4.933 to 5.515 GHz in the high range at tt, against 4.918 to 5.537
and 5.258 to 6.041 GHz for the same circuit as a schematic. At the vtune of the
band centres the two ranges ran at 4.978 and 5.340 GHz instead of 5.25 and 5.79.
The schematic's margins of 1 to 3 % at the band edges could not absorb it.

Cause: each tank node carries about 122 fF of extracted wiring (29 um of
Metal3, 20 um of TopMetal1 and 44 um of TopMetal2 from the drains to the tank,
plus the tank cell's own plates), much of it to nets that swing against it, so
its effect is larger than its value. The lost overlap of pre_layout = 0 gives
back only part of it. Read as tank capacitance with a 1.2 nH tank, the extracted
core carried 79 to 90 fF more in the low range and 104 to 116 fF more in the
high range, where the bank switch's off-state capacitance (38.6 fF between its
nodes) also counts.

Fix: re-centred from frequency as dC = 2 C dF/F. The fixed MIM went from
13.8 um to 10.1 um square (0.155 pF), taking about 125 fF from both ranges, and
the bank MIMs from 13.8 um to 14.8 um, giving the low range about 18 fF of it
back. A schematic copy with those sizes moved by the predicted amount within
5 %. The larger bank cover first came 1.51 um from the fixed MIM's cover
(TM1.b asks 1.64 um); the fixed MIM's cover now follows its own smaller size. The extracted core then tuned 4.993 to 5.601 GHz and 5.321 to 6.075 GHz at
tt, within 0.2 % of the prediction.

Runs: `signoff sim` of the tune bench at tt, on the schematic and on the
extracted core, before and after the change.
