.subckt tobquad_bias iref band nb_core nb_buf vg sw swb vdd vss

* CORE REFERENCE
* One 2u/1u unit takes iref; the core tails are 32 units each. The rppd and the
* 1.3 pF of tail gates filter iref's noise below 15 MHz.
XDIODE iref iref vss vss sg13_lv_nmos w=2u l=1u ng=1
XFILTER iref nb_core vss rppd w=0.5u l=20u   $ 10 kohm

* BUFFER REFERENCE
* 100 uA through a PMOS mirror into a 4u/0.5u diode; the buffer tails are 20 of
* them, with shorter L than the core units for headroom under the input pair
XSINK pfeed nb_core vss vss sg13_lv_nmos w=2u l=1u ng=1
XPDIODE pfeed pfeed vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
XPMIRROR nb_buf pfeed vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
XBDIODE nb_buf nb_buf vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* GATE BIAS
* vdd through 2 kohm and 2 pF, 40 MHz corner; no DC flows into the gate windings
XVGR vdd vg vss rppd w=1u l=7.5u
XVGC vg vss cap_cmim w=36.5u l=36.5u

* BAND INVERTERS
* band = 0: sw high, bank on. sw drives 0.5 pF of bank switch gates.
XSWN sw band vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XSWP sw band vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
XSWBN swb sw vss vss sg13_lv_nmos w=0.5u l=0.13u
XSWBP swb sw vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends tobquad_bias
