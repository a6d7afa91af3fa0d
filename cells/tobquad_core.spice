.subckt tobquad_core di_p di_n dq_p dq_n gi_p gi_n gq_p gq_n si_p si_n sq_p sq_n ti tq
+ nb_core en vtune sw swb vss

* PAIRS
* 192u at 1.6 mA sits in moderate inversion (gm/Id near 13) for start-up at hot ss.
* 12u fingers contacted at both ends: 3.4 ohm of gate poly per device, pole far
* above 100 GHz, and a quarter of the extracted instances of 4u fingers.
XMip di_p gi_p xsi_p vss sg13_lv_nmos w=192u l=0.13u ng=16
XMin di_n gi_n xsi_n vss sg13_lv_nmos w=192u l=0.13u ng=16
XMqp dq_p gq_p xsq_p vss sg13_lv_nmos w=192u l=0.13u ng=16
XMqn dq_n gq_n xsq_n vss sg13_lv_nmos w=192u l=0.13u ng=16

* COUPLING PHASE
* The series rsil at each S2 end and the MIM across the sources give the S2 path an
* RC lag of about 30 degrees (omega R C near 0.6 at 5.25 GHz). That takes loop gain
* from the Q-leading mode, so it dies even when started at full swing.
XRsip si_p xsi_p vss rsil w=4u l=4u   $ 9.2 ohm
XRsin si_n xsi_n vss rsil w=4u l=4u   $ 9.2 ohm
XCsi xsi_p xsi_n cap_cmim w=25.8u l=25.8u   $ 1.0 pF across the sources
XRsqp sq_p xsq_p vss rsil w=4u l=4u   $ 9.2 ohm
XRsqn sq_n xsq_n vss rsil w=4u l=4u   $ 9.2 ohm
XCsq xsq_p xsq_n cap_cmim w=25.8u l=25.8u   $ 1.0 pF across the sources

* TAILS
* Eight repeated 30u/2u units per tail in 10u fingers, 25 times the 9.6u/2u bias
* diode: 2.5 mA per tail. The ratio is set below the first plan's 3.2 mA because
* the drain peak at fast, top of tuning, reaches 1.58 V at 2.75 mA against 1.6 V.
* L = 2u holds each tail within 3 % of the ratio across corners; 480 um^2 per tail
* gives sigma(dI/I) near 0.2 % between I and Q. The en switches sit above the
* units, so nb_core never moves at enable.
XEi ti en xti vss sg13_lv_nmos w=120u l=0.13u ng=12   $ 0.12 V at 2.5 mA: units keep 0.1 V above Vdsat at ss, 1.14 V, 85 C
XTi1 xti nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTi2 xti nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTi3 xti nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTi4 xti nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTi5 xti nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTi6 xti nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTi7 xti nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTi8 xti nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XEq tq en xtq vss sg13_lv_nmos w=120u l=0.13u ng=12
XTq1 xtq nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTq2 xtq nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTq3 xtq nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTq4 xtq nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTq5 xtq nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTq6 xtq nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTq7 xtq nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3
XTq8 xtq nb_core vss vss sg13_lv_nmos w=30u l=2u ng=3

* VARACTORS
* Inversion mode, gate on the tank, source and drain on vtune. Eight 10u/0.5u per
* node give 0.18 pF differential swing per tank, Q near 180: each range
* spans its band with 3 % to spare at typical. 5u fingers keep the gate poly's
* own Q above 150, a fraction of a percent of the tank loss.
XVip1 vtune di_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVip2 vtune di_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVip3 vtune di_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVip4 vtune di_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVip5 vtune di_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVip6 vtune di_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVip7 vtune di_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVip8 vtune di_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVin1 vtune di_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVin2 vtune di_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVin3 vtune di_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVin4 vtune di_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVin5 vtune di_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVin6 vtune di_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVin7 vtune di_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVin8 vtune di_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqp1 vtune dq_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqp2 vtune dq_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqp3 vtune dq_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqp4 vtune dq_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqp5 vtune dq_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqp6 vtune dq_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqp7 vtune dq_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqp8 vtune dq_p vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqn1 vtune dq_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqn2 vtune dq_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqn3 vtune dq_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqn4 vtune dq_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqn5 vtune dq_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqn6 vtune dq_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqn7 vtune dq_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2
XVqn8 vtune dq_n vtune vss sg13_lv_nmos w=10u l=0.5u ng=2

* RANGE BANK
* 0.33 pF each side in series with a 120u switch, Q above 40 with Ron near 5 ohm.
* Sized on the extracted core, where the switch's off-state capacitance and the
* wiring took about 20 fF more from the high range than from the low one. The switch
* nodes return to swb, so an off switch sees -vdd on its gate and reverse-biased
* junctions.
XCbip di_p bi_p cap_cmim w=14.8u l=14.8u
XCbin di_n bi_n cap_cmim w=14.8u l=14.8u
XSi bi_p sw bi_n vss sg13_lv_nmos w=120u l=0.13u ng=12   $ 10u fingers, gate at DC
XRbip bi_p swb vss rppd w=0.5u l=20u   $ 10 kohm
XRbin bi_n swb vss rppd w=0.5u l=20u
XCbqp dq_p bq_p cap_cmim w=14.8u l=14.8u
XCbqn dq_n bq_n cap_cmim w=14.8u l=14.8u
XSq bq_p sw bq_n vss sg13_lv_nmos w=120u l=0.13u ng=12
XRbqp bq_p swb vss rppd w=0.5u l=20u   $ 10 kohm
XRbqn bq_n swb vss rppd w=0.5u l=20u

* FIXED TANK CAPACITANCE
* Centres both ranges on their bands at typical on the extracted core, whose
* wiring adds about 0.1 pF per tank that the schematic does not carry
XFi di_p di_n cap_cmim w=10.1u l=10.1u   $ 0.155 pF
XFq dq_p dq_n cap_cmim w=10.1u l=10.1u
.ends tobquad_core
