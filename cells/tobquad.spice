.subckt tobquad vdd vss iref en band vtune lo0_p lo0_n lo90_p lo90_n lo180_p lo180_n
+ lo270_p lo270_n

* TRANSFORMERS
* TF_I drives the sources of pair Q in phase; TF_Q drives pair I anti-phase
XTI di_p di_n vdd gi_n gi_p vg coil_sq_p coil_sq_n coil_tq tobquad_xfmr
XTQ dq_p dq_n vdd gq_n gq_p vg coil_si_n coil_si_p coil_ti tobquad_xfmr

* CORE
XC di_p di_n dq_p dq_n gi_p gi_n gq_p gq_n si_p si_n sq_p sq_n ti tq nb_core en_sw vtune sw
+ swb vss tobquad_core

* BUFFERS
* Each tank node drives one input of two buffers, so the four drains see equal loads
XB0 di_p di_n lo0_p lo0_n nb_buf en_sw vdd vss tobquad_buf
XB90 dq_p dq_n lo90_p lo90_n nb_buf en_sw vdd vss tobquad_buf
XB180 di_n di_p lo180_p lo180_n nb_buf en_sw vdd vss tobquad_buf
XB270 dq_n dq_p lo270_p lo270_n nb_buf en_sw vdd vss tobquad_buf

* BIAS
XBI iref band en en_sw nb_core nb_buf vg sw swb vdd vss tobquad_bias

* ROUTES
XR coil_si_p coil_si_n coil_sq_p coil_sq_n coil_ti coil_tq si_p si_n sq_p sq_n ti tq di_p di_n
+ dq_p dq_n gi_p gi_n gq_p gq_n vss tobquad_routes

* WIRE LOADS
* Estimates for the DC routes outside the drawn cells, about 0.06 fF/um of
* 2.9 um TopMetal2
XWvg vg vss cparasitic c=10f
XWnbc nb_core vss cparasitic c=10f
XWnbb nb_buf vss cparasitic c=10f
XWsw sw vss cparasitic c=10f
XWswb swb vss cparasitic c=5f
XWen en vss cparasitic c=10f
XWensw en_sw vss cparasitic c=40f   $ to the core and four buffers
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

.subckt tobquad_routes coil_si_p coil_si_n coil_sq_p coil_sq_n coil_ti coil_tq si_p si_n sq_p
+ sq_n ti tq di_p di_n dq_p dq_n gi_p gi_n gq_p gq_n vss

* COUPLING ROUTES
* The S2 ends and tail taps leave the core on the side away from the coil that
* drives them, so they run round it: 300 um for each S2 end and 200 um for each
* tail tap, 2.9 um TopMetal2 (3 um thick, 11 mohm/sq), the S2 ends as a pair at
* 6 um pitch. Estimates per route: 0.31 nH of partial self inductance (Grover's
* bar formula), 0.7 coupling between the two ends of one pair (loop 0.19 nH),
* DC resistance times 1.5 for the skin effect at 5 GHz, and 0.06 fF/um split
* between the route's ends. The kit has no inductor, so L and K are plain SPICE
* elements; the resistance is the kit's Rparasitic.
Lrsip coil_si_p route_si_p 0.31n
Lrsin coil_si_n route_si_n 0.31n
Krsi Lrsip Lrsin 0.7
XRsip route_si_p si_p Rparasitic r=1.7
XRsin route_si_n si_n Rparasitic r=1.7
Lrsqp coil_sq_p route_sq_p 0.31n
Lrsqn coil_sq_n route_sq_n 0.31n
Krsq Lrsqp Lrsqn 0.7
XRsqp route_sq_p sq_p Rparasitic r=1.7
XRsqn route_sq_n sq_n Rparasitic r=1.7
Lrti coil_ti route_ti 0.19n
XRti route_ti ti Rparasitic r=1.1
Lrtq coil_tq route_tq 0.19n
XRtq route_tq tq Rparasitic r=1.1
XWcsip coil_si_p vss cparasitic c=10f
XWcsin coil_si_n vss cparasitic c=10f
XWcsqp coil_sq_p vss cparasitic c=10f
XWcsqn coil_sq_n vss cparasitic c=10f
XWsip si_p vss cparasitic c=10f
XWsin si_n vss cparasitic c=10f
XWsqp sq_p vss cparasitic c=10f
XWsqn sq_n vss cparasitic c=10f
XWcti coil_ti vss cparasitic c=7.5f
XWctq coil_tq vss cparasitic c=7.5f
XWti ti vss cparasitic c=7.5f
XWtq tq vss cparasitic c=7.5f

* TANK AND GATE ROUTES
* Estimates for the other RF routes outside the drawn cells, about 0.06 fF/um of
* 2.9 um TopMetal2. The primaries and gate windings land on the core's edge
* ports and the buffers sit beside them, so these routes carry no series
* element here.
XWdip di_p vss cparasitic c=25f
XWdin di_n vss cparasitic c=25f
XWdqp dq_p vss cparasitic c=25f
XWdqn dq_n vss cparasitic c=25f
XWgip gi_p vss cparasitic c=10f
XWgin gi_n vss cparasitic c=10f
XWgqp gq_p vss cparasitic c=10f
XWgqn gq_n vss cparasitic c=10f
.ends tobquad_routes
