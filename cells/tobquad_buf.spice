.subckt tobquad_buf inp inn outp outn nb_buf en vdd vss

* INPUT PAIR
* 24u holds the tail node near 0.4 V at ss, 1.14 V; about 38 fF per input,
* counted in the tank
XINP outn inp tail vss sg13_lv_nmos w=24u l=0.13u ng=20
XINN outp inn tail vss sg13_lv_nmos w=24u l=0.13u ng=20

* LOADS
* 150 ohm: 600 mVpp at 2 mA, pole near 14 GHz with 60 fF; 1.5u carries 3 mA
XLOADP vdd outn vss rsil w=1.5u l=31u
XLOADN vdd outp vss rsil w=1.5u l=31u

* TAIL
* 20 times the bias reference (4u/0.5u, 2u fingers), switched by en in series
* so that nb_buf stays biased and the buffers start with the core
XEN tail en tail_low vss sg13_lv_nmos w=40u l=0.13u ng=20   $ 15 mV at 2 mA
XTAIL tail_low nb_buf vss vss sg13_lv_nmos w=80u l=0.5u ng=40
.ends tobquad_buf
