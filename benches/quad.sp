tobquad quad: four phases in both ranges, each at the centre of its band
.include ../cells/tobquad.spice

.param band_level=0 band_to=0 band_at=1 tune_level=0.788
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

.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BAND CENTRES
* 5.25 GHz (band 0) and 5.7875 GHz (band 1). The search starts from the vtune of
* each centre found with the drawn cells extracted at the locked corner of the
* same supply (tt at 1.2 V, slow at 1.14 V, fast at 1.26 V), so any other corner
* only takes a step or two more, and moves by secant steps, clamped to the pin's
* 0.1 to 1.1 V. Every run is a whole record timed over 20 cycles from 20 ns, and
* the last one is written; the measurement prints the frequency it reached.
let target_b0 = 5.25e9
let target_b1 = 5.7875e9
let start_b0 = 0.788
let start_b1 = 0.869

* Vectors first made after an analysis vanish with its plot at the next reset, so
* the search state is made before the supply is read
let target = 0
let tune_now = 0
let tune_prev = 0
let f_prev = 0
let step = 0
op
if v(vdd) < 1.17
  let start_b0 = 0.729
  let start_b1 = 0.789
end
if v(vdd) > 1.23
  let start_b0 = 0.847
  let start_b1 = 0.962
end
foreach level 0 1
  alterparam band_level=$level
  alterparam band_to=$level
  let target = target_b{$level}
  let tune_now = start_b{$level}
  let tune_prev = 0
  let f_prev = 0
  let step = 0
  while step < 6
    alterparam tune_level=$&tune_now
    reset
    tran 4p 25n 0 4p
    meas tran edge_a when v(xdut.di_p)=v(xdut.di_n) rise=1 td=20n
    meas tran edge_b when v(xdut.di_p)=v(xdut.di_n) rise=21 td=20n
    let f_run = 20/(edge_b - edge_a)
    echo quad search: band $level vtune $&tune_now f $&f_run
    if abs(f_run - target) < 5e6
      break
    end

    * first step from the slope near the centres, about 1.2 GHz/V, then secant
    let slope = 1.2e9
    if step > 0
      let slope = (f_run - f_prev)/(tune_now - tune_prev)
    end
    let tune_next = tune_now + (target - f_run)/slope
    if tune_next > 1.1
      let tune_next = 1.1
    end
    if tune_next < 0.1
      let tune_next = 0.1
    end

    * A search pinned at a clamp would divide by zero next; the last run stays the record
    if abs(tune_next - tune_now) < 1e-6
      break
    end
    let tune_prev = tune_now
    let f_prev = f_run
    let tune_now = tune_next
    let step = step + 1
  end
  echo "vtune_v = $&tune_now"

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
