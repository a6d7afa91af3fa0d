tobquad pnoise: phase noise at 1 MHz from 5.25 GHz, Leeson and bias parts, low range
.include ../cells/tobquad.spice
.param band_level=0 band_to=0 band_at=1 tune_level=0.775 open_tune_level=0.775
+ en_start=1 en_at=0.1n off_at=1 off_for=2n
.include tobquad_pins.inc

* KICK
Ikick xdut.di_n xdut.di_p pulse(0 80u 0 1p 1p 10p)

* OPEN-LOOP COPY
* The same blocks and routes at the same bias with the pair gates held at vg,
* so .ac and .noise see the loaded tank and the devices' noise without the
* negative resistance. Each gate winding drives a replica of its pair gate
* instead. The copy has its own vtune, which is searched until its resonance
* equals the carrier, because its varactors sit at the operating point while the
* oscillating tank sees their capacitance averaged over the swing.
Vtuneo otune_src 0 {open_tune_level}
Ctuneo otune_src 0 100p
Rtuneo otune_src ovtune 10k
Irefo vdd irefo 100u
XOTI odi_p odi_n vdd ogi_n ogi_p ovg ocoil_sq_p ocoil_sq_n ocoil_tq tobquad_xfmr
XOTQ odq_p odq_n vdd ogq_n ogq_p ovg ocoil_si_n ocoil_si_p ocoil_ti tobquad_xfmr
XOR ocoil_si_p ocoil_si_n ocoil_sq_p ocoil_sq_n ocoil_ti ocoil_tq osi_p osi_n osq_p osq_n oti otq
+ odi_p odi_n odq_p odq_n ogi_p ogi_n ogq_p ogq_n 0 tobquad_routes
XOC odi_p odi_n odq_p odq_n ovg ovg ovg ovg osi_p osi_n osq_p osq_n oti otq onb_core oen_sw
+ ovtune osw oswb 0 tobquad_core
XOGip oti ogi_p oti 0 sg13_lv_nmos w=192u l=0.13u ng=16
XOGin oti ogi_n oti 0 sg13_lv_nmos w=192u l=0.13u ng=16
XOGqp otq ogq_p otq 0 sg13_lv_nmos w=192u l=0.13u ng=16
XOGqn otq ogq_n otq 0 sg13_lv_nmos w=192u l=0.13u ng=16
XOB0 odi_p odi_n olo0_p olo0_n onb_buf oen_sw vdd 0 tobquad_buf
XOB90 odq_p odq_n olo90_p olo90_n onb_buf oen_sw vdd 0 tobquad_buf
XOB180 odi_n odi_p olo180_p olo180_n onb_buf oen_sw vdd 0 tobquad_buf
XOB270 odq_n odq_p olo270_p olo270_n onb_buf oen_sw vdd 0 tobquad_buf
XOBI irefo band en oen_sw onb_core onb_buf ovg osw oswb vdd 0 tobquad_bias
Iprobe odi_n odi_p dc 0 ac 1

.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SEARCH STATE
* Vectors made before the first analysis live in the const plot and outlive every
* reset; one first made after an analysis vanishes with that analysis's plot.
let carrier = 0
let iref_set = 90e-6
let open_prev = 0
let open_now = 0
let open_run = 0
let f_open_prev = 0

* SECANT SEARCH ON VTUNE FOR 5.25 GHZ
* From its vtune at the slow corner, where the row is judged
let target = 5.25e9
let tune_now = 0.722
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
  echo pnoise search: vtune $&tune_run f $&f_run
  if abs(f_run - target) < 5e6
    break
  end

  * first step from the slope near the target, then secant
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
let carrier = f_run
let tank_i = v(xdut.di_p)-v(xdut.di_n)
wrdata pnoise.txt tank_i

* PUSHING
* iref 10 uA either side of 100 uA at the carrier's vtune. reset drops an
* alter, so the current is set after it.
foreach side lo hi
  reset
  alter @Iref[dc]=$&iref_set
  tran 4p 20n 0 4p
  let tank_i = v(xdut.di_p)-v(xdut.di_n)
  let iref = @Iref[dc] + 0*time
  wrdata pnoise_push_{$side}.txt tank_i iref
  let iref_set = iref_set + 20e-6
end

* SECANT SEARCH ON THE OPEN-LOOP VTUNE FOR THE CARRIER
* The resonance is where Im Z of the copy's tank falls through zero. A sweep with
* no such crossing gives 0 and ends the search, and the measurement refuses it.
let open_prev = tune_run
let open_now = tune_run + 0.05
if open_now > 1.1
  let open_now = tune_run - 0.05
end
let f_open_prev = 0
let step = 0
while step < 8
  let open_run = open_now
  if step = 0
    let open_run = open_prev
  end
  alterparam open_tune_level=$&open_run
  reset
  ac lin 301 4g 7g
  let zim = imag(v(odi_p)-v(odi_n))
  let f_open = 0
  let point = 0
  while point < length(zim) - 1
    if zim[point] >= 0 and zim[point+1] < 0
      let f_open = real(frequency[point]) + zim[point]/(zim[point] - zim[point+1])*real(frequency[point+1] - frequency[point])
    end
    let point = point + 1
  end
  echo pnoise open loop: vtune $&open_run f $&f_open
  if f_open = 0
    break
  end
  if step > 0
    if abs(f_open - carrier) < 2e-5*carrier
      break
    end
    let slope = (f_open - f_open_prev)/(open_now - open_prev)
    let open_next = open_now + (carrier - f_open)/slope
    if open_next > 1.1
      let open_next = 1.1
    end
    if open_next < 0.1
      let open_next = 0.1
    end
    if abs(open_next - open_now) < 1e-6
      break
    end
    let open_prev = open_now
    let open_now = open_next
  end
  let f_open_prev = f_open
  let step = step + 1
end

* TANK AND NOISE AT THE CARRIER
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

* BIAS NOISE AT THE TAIL GATES
* From 1 kHz, far below the nb_core filter's pole, so that the measurement reads
* the DC gain from iref at the bottom of the sweep
alter @Iref[acmag]=1
noise v(xdut.nb_core) Iref dec 10 1k 100meg
setplot previous
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata pnoise_bias.txt onoise inoise
.endc
.end
