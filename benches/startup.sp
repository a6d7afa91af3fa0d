tobquad startup: enable to full swing in both ranges at the bottom of tuning
.include ../cells/tobquad.spice
.param band_level=0 band_to=0 band_at=1 tune_level=0.1
+ en_start=0 en_at=0.5n off_at=1 off_for=2n kick_at=0.5n
.include tobquad_pins.inc

* KICK
* 1 mV differential on tank I at the en edge
Ikick xdut.di_n xdut.di_p pulse(0 80u {kick_at} 1p 1p 10p)

* REPLICA LOAD
* One buffer load at 1 mA gives the rsil value at this corner, from which the
* buffer tail current is read off the output levels
Vreplica replica_top 0 {vdd}
XRreplica replica_top replica_bottom 0 rsil w=1.5u l=31u
Ireplica replica_bottom 0 1m

.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0 1
  alterparam band_level=$level
  alterparam band_to=$level

  * STEADY REFERENCE
  * en high from the start; its settled swing is the final value of the enable run
  alterparam en_start=1
  alterparam kick_at=0
  reset
  tran 4p 25n 0 4p
  let lo0 = v(lo0_p)-v(lo0_n)
  let lo90 = v(lo90_p)-v(lo90_n)
  let lo180 = v(lo180_p)-v(lo180_n)
  let lo270 = v(lo270_p)-v(lo270_n)
  let tank_i = v(xdut.di_p)-v(xdut.di_n)
  let tank_q = v(xdut.dq_p)-v(xdut.dq_n)
  let tail_i = i(l.xdut.xtq.ls21) - i(l.xdut.xtq.ls22)
  let tail_q = i(l.xdut.xti.ls21) - i(l.xdut.xti.ls22)
  let load_ohm = (v(replica_top) - v(replica_bottom))/1m
  let tail_buf = (2*v(vdd) - v(lo0_p) - v(lo0_n))/load_ohm
  wrdata steady_b{$level}.txt tank_i tank_q lo0 lo90 lo180 lo270 tail_i tail_q tail_buf

  * ENABLE
  alterparam en_start=0
  alterparam kick_at=0.5n
  reset
  tran 4p 30n 0 4p
  let lo0 = v(lo0_p)-v(lo0_n)
  let lo90 = v(lo90_p)-v(lo90_n)
  let lo180 = v(lo180_p)-v(lo180_n)
  let lo270 = v(lo270_p)-v(lo270_n)
  let tank_i = v(xdut.di_p)-v(xdut.di_n)
  let tank_q = v(xdut.dq_p)-v(xdut.dq_n)
  let tail_i = i(l.xdut.xtq.ls21) - i(l.xdut.xtq.ls22)
  let tail_q = i(l.xdut.xti.ls21) - i(l.xdut.xti.ls22)
  let load_ohm = (v(replica_top) - v(replica_bottom))/1m
  let tail_buf = (2*v(vdd) - v(lo0_p) - v(lo0_n))/load_ohm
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
  let idd = -i(vdd)
  wrdata startup_b{$level}.txt en vdd idd tank_i tank_q lo0 lo90 lo180 lo270 tail_i tail_q tail_buf di_p di_n dq_p dq_n gi_p gi_n gq_p gq_n si_p si_n sq_p sq_n vtune
end
.endc
.end
