tobquad tune: both ends of tuning in both ranges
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
 foreach tune 0.1 1.1
  alterparam band_level=$level
  alterparam band_to=$level
  alterparam tune_level=$tune
  set end = hi
  if $tune < 0.5
    set end = lo
  end
  reset
  tran 4p 25n 0 4p
  let lo0 = v(lo0_p)-v(lo0_n)
  let lo90 = v(lo90_p)-v(lo90_n)
  let lo180 = v(lo180_p)-v(lo180_n)
  let lo270 = v(lo270_p)-v(lo270_n)
  let tank_i = v(xdut.di_p)-v(xdut.di_n)
  let tank_q = v(xdut.dq_p)-v(xdut.dq_n)
  let di_p = v(xdut.di_p)
  let di_n = v(xdut.di_n)
  let dq_p = v(xdut.dq_p)
  let dq_n = v(xdut.dq_n)
  let gi_p = v(xdut.gi_p)
  let gi_n = v(xdut.gi_n)
  let gq_p = v(xdut.gq_p)
  let gq_n = v(xdut.gq_n)
  let si_p = v(xdut.xc.xsi_p)
  let si_n = v(xdut.xc.xsi_n)
  let sq_p = v(xdut.xc.xsq_p)
  let sq_n = v(xdut.xc.xsq_n)
  wrdata tune_b{$level}_{$end}.txt lo0 lo90 lo180 lo270 tank_i tank_q di_p di_n dq_p dq_n gi_p gi_n gq_p gq_n si_p si_n sq_p sq_n vtune
 end
end
.endc
.end
