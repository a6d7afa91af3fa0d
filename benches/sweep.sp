tobquad sweep: frequency against vtune in both ranges, 0.1 V steps
.include ../cells/tobquad.spice
.param band_level=0 band_to=0 band_at=1 tune_level=0.6
+ en_start=1 en_at=0.1n off_at=1 off_for=2n
.include tobquad_pins.inc

* KICK
* 1 mV differential on tank I: 0.8 fC into 0.8 pF
Ikick xdut.di_n xdut.di_p pulse(0 80u 0 1p 1p 10p)

.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0 1
 foreach tune 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  alterparam band_level=$level
  alterparam band_to=$level
  alterparam tune_level=$tune
  reset
  tran 4p 25n 0 4p
  let lo0 = v(lo0_p)-v(lo0_n)
  let lo90 = v(lo90_p)-v(lo90_n)
  let tank_i = v(xdut.di_p)-v(xdut.di_n)
  wrdata sweep_b{$level}_{$tune}.txt tank_i lo0 lo90 vtune
 end
end
.endc
.end
