tobquad pnoise: Leeson estimate at 1 MHz from 5.25 GHz, low range
.include ../cells/tobquad.spice
.param band_level=0 band_to=0 band_at=1 tune_level=0.775
+ en_start=1 en_at=0.1n off_at=1 off_for=2n
.include tobquad_pins.inc

* KICK
Ikick xdut.di_n xdut.di_p pulse(0 80u 0 1p 1p 10p)

* OPEN-LOOP COPY
* The same blocks at the same bias with the pair gates held at vg, so .ac and
* .noise see the loaded tank and the devices' noise without the negative
* resistance. Each gate winding drives a replica of its pair gate instead.
Irefo vdd irefo 100u
XOTI odi_p odi_n vdd ogi_n ogi_p ovg osq_p osq_n otq tobquad_xfmr
XOTQ odq_p odq_n vdd ogq_n ogq_p ovg osi_n osi_p oti tobquad_xfmr
XOC odi_p odi_n odq_p odq_n ovg ovg ovg ovg osi_p osi_n osq_p osq_n oti otq onb_core en vtune
+ osw oswb 0 tobquad_core
XOGip oti ogi_p oti 0 sg13_lv_nmos w=192u l=0.13u ng=16
XOGin oti ogi_n oti 0 sg13_lv_nmos w=192u l=0.13u ng=16
XOGqp otq ogq_p otq 0 sg13_lv_nmos w=192u l=0.13u ng=16
XOGqn otq ogq_n otq 0 sg13_lv_nmos w=192u l=0.13u ng=16
XOB0 odi_p odi_n olo0_p olo0_n onb_buf en vdd 0 tobquad_buf
XOB90 odq_p odq_n olo90_p olo90_n onb_buf en vdd 0 tobquad_buf
XOB180 odi_n odi_p olo180_p olo180_n onb_buf en vdd 0 tobquad_buf
XOB270 odq_n odq_p olo270_p olo270_n onb_buf en vdd 0 tobquad_buf
XOBI irefo band onb_core onb_buf ovg osw oswb vdd 0 tobquad_bias
Iprobe odi_n odi_p dc 0 ac 1

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SECANT SEARCH ON VTUNE FOR 5.25 GHZ
let target = 5.25e9
let tune_prev = 0.7
let tune_now = 0.85
let f_prev = 0
let step = 0
while step < 7
  let tune_run = tune_now
  if step = 0
    let tune_run = tune_prev
  end
  alterparam tune_level=$&tune_run
  reset
  tran 2p 20n 0 2p
  meas tran edge_a when v(xdut.di_p)=v(xdut.di_n) rise=1 td=15n
  meas tran edge_b when v(xdut.di_p)=v(xdut.di_n) rise=21 td=15n
  let f_run = 20/(edge_b - edge_a)
  echo pnoise search: vtune $&tune_run f $&f_run
  if step > 0
    if abs(f_run - target) < 5e6
      break
    end
    let slope = (f_run - f_prev)/(tune_now - tune_prev)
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
    let tune_now = tune_next
  end
  let f_prev = f_run
  let step = step + 1
end
let tank_i = v(xdut.di_p)-v(xdut.di_n)
wrdata pnoise.txt tank_i

* TANK AND NOISE AT THE SAME VTUNE
* reset first: after a transient, op starts from its last state and lands wrong
reset
op
ac lin 201 4.5g 6g
let zre = real(v(odi_p)-v(odi_n))
let zim = imag(v(odi_p)-v(odi_n))
wrdata pnoise_ac.txt zre zim
noise v(odi_p,odi_n) Iprobe lin 201 4.5g 6g
setplot previous
let onoise = onoise_spectrum
wrdata pnoise_noise.txt onoise
.endc
.end
