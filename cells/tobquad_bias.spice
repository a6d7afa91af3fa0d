.subckt tobquad_bias iref band nb_core nb_buf vg sw swb vdd vss

* CORE REFERENCE
* One 9.6u/2u finger takes iref; each core tail is 240u of 10u/2u fingers.
* The rppd and the 7.5 pF of tail gates put a pole near 2 MHz on iref's noise.
XDIODE iref iref vss vss sg13_lv_nmos w=9.6u l=2u ng=1
XFILTER iref nb_core vss rppd w=0.5u l=20u   $ 10 kohm

* BUFFER REFERENCE
* A copy of the core diode feeds 100 uA through a 1:1 PMOS mirror into a 20u/0.8u
* diode, which stands on a replica of the buffers' en switch. The wide PMOS keeps
* its Vsg low and so the sink's Vds near the core diode's.
XSINK pfeed nb_core vss vss sg13_lv_nmos w=9.6u l=2u ng=1
XPDIODE pfeed pfeed vdd vdd sg13_lv_pmos w=80u l=2u ng=4
XPMIRROR nb_buf pfeed vdd vdd sg13_lv_pmos w=80u l=2u ng=4
XBDIODE nb_buf nb_buf bsource vss sg13_lv_nmos w=20u l=0.8u ng=1   $ one finger as wide as each tail finger
XBSWITCH bsource vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ not 16u/20: a narrow finger conducts less per um; sized for 2.0 mA tails

* GATE BIAS
* vdd through 2 kohm and 2 pF, 40 MHz corner; no DC flows into the gate windings
XVGR vdd vg vss rppd w=1u l=7.5u
XVGC vg vss cap_cmim w=36.5u l=36.5u

* BAND INVERTERS
* band = 0: sw high, bank on. sw drives 0.5 pF of bank switch gates.
XSWN sw band vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XSWP sw band vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XSWBN swb sw vss vss sg13_lv_nmos w=0.5u l=0.13u
XSWBP swb sw vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends tobquad_bias
