tobquad drive: four buffers at 5.85 GHz into 60 fF per side, high range
.include ../cells/tobquad.spice
.param band_level=1 band_to=1 band_at=1 tune_level=0.6
+ en_start=1 en_at=0.1n off_at=1 off_for=2n
.include tobquad_pins.inc

* KICK
Ikick xdut.di_n xdut.di_p pulse(0 80u 0 1p 1p 10p)

.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SECANT SEARCH ON VTUNE
* From the vtune of 5.85 GHz at the slow corner, where the row is judged, and
* clamped to the pin's 0.1 to 1.1 V. Each run is a whole record, timed over its
* last 20 cycles as the measurement does. A miss is left to the measurement, which
* prints no figure off 5.85 +/- 0.02 GHz.
let target = 5.85e9
let tune_now = 0.82
let tune_prev = 0
let f_prev = 0
let step = 0
while step < 7
  let tune_run = tune_now
  alterparam tune_level=$&tune_run
  reset
  tran 4p 20n 0 4p
  meas tran edge_a when v(xdut.di_p)=v(xdut.di_n) rise=1 td=15n
  meas tran edge_b when v(xdut.di_p)=v(xdut.di_n) rise=21 td=15n
  let f_run = 20/(edge_b - edge_a)
  echo drive search: vtune $&tune_run f $&f_run
  if abs(f_run - target) < 5e6
    break
  end

  * first step from the slope near the target, then secant
  let slope = 1.4e9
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

* RECORD OF THE LAST RUN
let lo0 = v(lo0_p)-v(lo0_n)
let lo90 = v(lo90_p)-v(lo90_n)
let lo180 = v(lo180_p)-v(lo180_n)
let lo270 = v(lo270_p)-v(lo270_n)
let tank_i = v(xdut.di_p)-v(xdut.di_n)
let tank_q = v(xdut.dq_p)-v(xdut.dq_n)
wrdata drive.txt lo0 lo90 lo180 lo270 tank_i tank_q
.endc
.end
