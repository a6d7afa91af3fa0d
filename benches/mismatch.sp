tobquad mismatch: quadrature error near 5.25 GHz, one mismatch sample a run
.include ../cells/tobquad.spice
.param band_level=0 band_to=0 band_at=1 tune_level=0.788
+ en_start=1 en_at=0.1n off_at=1 off_for=2n
.include tobquad_pins.inc

* KICK
Ikick xdut.di_n xdut.di_p pulse(0 80u 0 1p 1p 10p)

.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4p 20n 0 4p
let lo0 = v(lo0_p)-v(lo0_n)
let lo90 = v(lo90_p)-v(lo90_n)
let lo180 = v(lo180_p)-v(lo180_n)
let lo270 = v(lo270_p)-v(lo270_n)
let tank_i = v(xdut.di_p)-v(xdut.di_n)
let tank_q = v(xdut.dq_p)-v(xdut.dq_n)
wrdata mismatch.txt lo0 lo90 lo180 lo270 tank_i tank_q
.endc
.end
