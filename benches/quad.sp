tobquad quad: four phases in both ranges, each at the centre of its band
.include ../cells/tobquad.spice

* BAND CENTRES
* vtune of 5.25 GHz (band 0) and 5.79 GHz (band 1) at tt, extracted core, buffers and bias
.param tune_b0=0.788 tune_b1=0.883

.param band_level=0 band_to=0 band_at=1 tune_level=tune_b0
+ en_start=1 en_at=0.1n off_at=1 off_for=2n
.include tobquad_pins.inc

* KICK
* 1 mV differential on tank I: 0.8 fC into 0.8 pF
Ikick xdut.di_n xdut.di_p pulse(0 80u 0 1p 1p 10p)

* REPLICA LOAD
* One buffer load at 1 mA on its own supply gives the rsil value at this corner,
* from which the buffer tail current is read off the output levels
Vreplica replica_top 0 {vdd}
XRreplica replica_top replica_bottom 0 rsil w=1.5u l=31u
Ireplica replica_bottom 0 1m

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0 1
  alterparam band_level=$level
  alterparam band_to=$level
  alterparam tune_level=tune_b{$level}
  reset
  tran 2p 25n 0 2p
  let lo0 = v(lo0_p)-v(lo0_n)
  let lo90 = v(lo90_p)-v(lo90_n)
  let lo180 = v(lo180_p)-v(lo180_n)
  let lo270 = v(lo270_p)-v(lo270_n)
  let tank_i = v(xdut.di_p)-v(xdut.di_n)
  let tank_q = v(xdut.dq_p)-v(xdut.dq_n)
  let idd = -i(vdd)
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

  * TAIL CURRENTS
  * Each core tail flows out of the centre tap of the other transformer's S2, so
  * the winding currents give it without probing the core. The buffer's load
  * current is its tail current.
  let tail_i = i(l.xdut.xtq.ls21) - i(l.xdut.xtq.ls22)
  let tail_q = i(l.xdut.xti.ls21) - i(l.xdut.xti.ls22)
  let load_ohm = (v(replica_top) - v(replica_bottom))/1m
  let tail_buf = (2*v(vdd) - v(lo0_p) - v(lo0_n))/load_ohm
  wrdata quad_b{$level}.txt lo0 lo90 lo180 lo270 tank_i tank_q idd di_p di_n dq_p dq_n gi_p gi_n gq_p gq_n si_p si_n sq_p sq_n vtune tail_i tail_q tail_buf
end
.endc
.end
