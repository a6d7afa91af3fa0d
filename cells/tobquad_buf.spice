.subckt tobquad_buf inp inn outp outn nb_buf en vdd vss

* INPUT PAIR
* 24u holds the tail node near 0.35 V at ss, 1.14 V; about 40 fF per input,
* counted in the tank. 6u fingers keep the gate resistance near 30 ohm, which
* loads each tank node with about 20 kohm at 5.25 GHz.
XINP outn inp tail vss sg13_lv_nmos w=24u l=0.13u ng=4
XINN outp inn tail vss sg13_lv_nmos w=24u l=0.13u ng=4

* LOADS
* 150 ohm: 600 mVpp at 2 mA, pole near 14 GHz with 60 fF; 1.5u carries 3 mA
XLOADP vdd outn vss rsil w=1.5u l=31u
XLOADN vdd outp vss rsil w=1.5u l=31u

* TAIL
* Twenty 20u/0.8u fingers on the bias block's 400 uA diode: 2 mA. The en switch
* sits above the tail, so the tail rests at Vds = 0 while en is low and nb_buf
* stays biased. The device below the tail is always on. Its 90 mV degenerates
* the mirror (the diode stands on a replica of it), which holds the tail within
* 5 % of the ratio while its Vds moves from 0.28 V at slow to 0.5 V at fast.
XEN tail en mid vss sg13_lv_nmos w=160u l=0.13u ng=8   $ about 30 mV at 2 mA; 20u fingers, static gate
XTAIL mid nb_buf tail_low vss sg13_lv_nmos w=400u l=0.8u ng=20
XDEG tail_low vdd vss vss sg13_lv_nmos w=16u l=0.13u ng=2   $ about 90 mV at 2 mA
.ends tobquad_buf
