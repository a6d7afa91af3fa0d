.subckt tobquad vdd vss iref en band vtune lo0_p lo0_n lo90_p lo90_n lo180_p lo180_n
+ lo270_p lo270_n

* TRANSFORMERS
* TF_I drives the sources of pair Q in phase; TF_Q drives pair I anti-phase
XTI di_p di_n vdd gi_n gi_p vg sq_p sq_n tq tobquad_xfmr
XTQ dq_p dq_n vdd gq_n gq_p vg si_n si_p ti tobquad_xfmr

* CORE
XC di_p di_n dq_p dq_n gi_p gi_n gq_p gq_n si_p si_n sq_p sq_n ti tq nb_core en vtune sw
+ swb vss tobquad_core

* BUFFERS
* Each tank node drives one input of two buffers, so the four drains see equal loads
XB0 di_p di_n lo0_p lo0_n nb_buf en vdd vss tobquad_buf
XB90 dq_p dq_n lo90_p lo90_n nb_buf en vdd vss tobquad_buf
XB180 di_n di_p lo180_p lo180_n nb_buf en vdd vss tobquad_buf
XB270 dq_n dq_p lo270_p lo270_n nb_buf en vdd vss tobquad_buf

* BIAS
XBI iref band nb_core nb_buf vg sw swb vdd vss tobquad_bias

* WIRE LOADS
* Estimates for the routes outside the drawn core, about 0.06 fF/um of
* 2.9 um TopMetal2. The S2 ends and tail taps leave the core on the side away
* from the coil that drives them, so they run round it (300 um and 200 um).
XWdip di_p vss cparasitic c=25f
XWdin di_n vss cparasitic c=25f
XWdqp dq_p vss cparasitic c=25f
XWdqn dq_n vss cparasitic c=25f
XWgip gi_p vss cparasitic c=10f
XWgin gi_n vss cparasitic c=10f
XWgqp gq_p vss cparasitic c=10f
XWgqn gq_n vss cparasitic c=10f
XWsip si_p vss cparasitic c=20f
XWsin si_n vss cparasitic c=20f
XWsqp sq_p vss cparasitic c=20f
XWsqn sq_n vss cparasitic c=20f
XWti ti vss cparasitic c=15f
XWtq tq vss cparasitic c=15f
XWvg vg vss cparasitic c=10f
XWnbc nb_core vss cparasitic c=10f
XWnbb nb_buf vss cparasitic c=10f
XWsw sw vss cparasitic c=10f
XWswb swb vss cparasitic c=5f
XWen en vss cparasitic c=10f
XWvt vtune vss cparasitic c=10f
XWo0p lo0_p vss cparasitic c=5f
XWo0n lo0_n vss cparasitic c=5f
XWo90p lo90_p vss cparasitic c=5f
XWo90n lo90_n vss cparasitic c=5f
XWo180p lo180_p vss cparasitic c=5f
XWo180n lo180_n vss cparasitic c=5f
XWo270p lo270_p vss cparasitic c=5f
XWo270n lo270_n vss cparasitic c=5f
.ends tobquad
