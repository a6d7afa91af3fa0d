.subckt tobquad_bias iref band en en_sw nb_core nb_buf vg sw swb vdd vss

* CORE REFERENCE
* One 9.6u/2u finger takes iref; each core tail is 240u of 10u/2u fingers.
* The rppd into the tail gates, the enable dummy and the filter MOS cap, about
* 35 pF in all, put a pole near 450 kHz on iref's noise.
XDIODE iref iref vss vss sg13_lv_nmos w=9.6u l=2u ng=1
XFILTER iref nb_core vss rppd w=0.5u l=20u   $ 10 kohm
XFC vss nb_core vss vss sg13_lv_nmos w=200u l=10u ng=2   $ 24 pF in two fingers; dilutes what the enable dummy leaves

* BUFFER REFERENCE
* A copy of the core diode, taken before the filter so that nb_core's enable
* transient stays out of it, feeds 100 uA through a 1:4 PMOS mirror into a
* 78u/0.8u diode, which stands on a replica of the buffers' degeneration device.
* The wide PMOS keeps its Vsg low and so the sink's Vds near the core diode's.
* 400 uA recharges nb_buf within a few ns after enable.
XSINK pfeed iref vss vss sg13_lv_nmos w=9.6u l=2u ng=1
XPDIODE pfeed pfeed vdd vdd sg13_lv_pmos w=80u l=2u ng=4   $ 20u fingers: in 40u fingers the kit model needs 0.13 V more Vsg
XPMIRROR nb_buf pfeed vdd vdd sg13_lv_pmos w=320u l=2u ng=16
XBDIODE nb_buf nb_buf bsource vss sg13_lv_nmos w=78u l=0.8u ng=4   $ 19.5u fingers, a shade under the tail's 20u, centre the tail current across corners
XBDEG bsource vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=4   $ not 3.2u: a narrow finger conducts less per um; sized for 2.0 mA tails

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

* ENABLE DRIVERS
* enb pulls the dummies' channels in; en_sw drives 2.7 pF of core and buffer
* switch gates in about 0.2 ns, so the tails start soon after the kick at en
XENBN enb en vss vss sg13_lv_nmos w=24u l=0.13u ng=2
XENBP enb en vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
XENSN en_sw enb vss vss sg13_lv_nmos w=20u l=0.13u ng=2
XENSP en_sw enb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=8

* ENABLE DUMMIES
* The tails sit at Vds = 0 while en is low and give up part of their channel
* charge when their switches close. Each dummy is a MOS capacitor of the tail's
* finger on the same gate line, whose channel forms as enb falls and takes that
* charge back. The core's dummy has the unit's 10u finger; the buffer's has 40u
* fingers, which take a little more charge per um than the tail's 20u. The
* counts were set from the gate lines' transient after en without oscillation at
* tt, slow, fast and ss, 1.14 V, 85 C, where every tail is within 0.7 % of its DC
* current 10 ns after en.
XDC enb nb_core enb vss sg13_lv_nmos w=160u l=2u ng=16   $ a third of the sixteen core tail units
XDB enb nb_buf enb vss sg13_lv_nmos w=720u l=0.8u ng=18   $ 0.45 of the four buffer tails in 40u fingers
.ends tobquad_bias
