tobquad order_change: I must lead after a band change each way and an en restart
.include ../cells/tobquad.spice
.param band_level=0 band_to=0 band_at=1 tune_level=0.6
+ en_start=1 en_at=0.1n off_at=1 off_for=2n
+ quarter=50p seed_i=0 seed_q=0 seed_at=1
.include tobquad_pins.inc

* KICK
* 1 mV differential on tank I: 0.8 fC into 0.8 pF
Ikick xdut.di_n xdut.di_p pulse(0 80u 0 1p 1p 10p)

* SEED WHILE OFF
* A 10:1 wrong-sense seed at the end of an en-low gap
Iseed xdut.di_n xdut.di_p pulse(0 {seed_i} {seed_at} 1p 1p 10p)
Iseedq xdut.dq_n xdut.dq_p pulse(0 {seed_q} {seed_at+quarter} 1p 1p 10p)

.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A quarter period at vtune 0.6 V: 50 ps in band 0 (about 5.0 GHz), 46 ps in band 1
foreach case 3 4 6
  alterparam band_level=0
  alterparam band_to=0
  alterparam band_at=1
  alterparam en_start=1
  alterparam en_at=0.1n
  alterparam off_at=1
  alterparam off_for=2n
  alterparam quarter=50p
  alterparam seed_i=0
  alterparam seed_q=0
  alterparam seed_at=1
  let stop = 25n

  * BAND CHANGES WHILE RUNNING
  if $case = 3
    alterparam band_at=12n
    alterparam band_to=1
  end
  * The bank's switch nodes return to swb through 10 kohm, so the bank takes
  * about 15 ns to come in; that record runs 35 ns
  if $case = 6
    alterparam band_level=1
    alterparam band_to=0
    alterparam band_at=8n
    alterparam quarter=46p
    let stop = 35n
  end

  * EN LOW FROM 6 TO 12 NS, WRONG-SENSE SEED AT THE END OF THE GAP
  * The tanks ring down with about 0.55 ns once the tails are off, so less than
  * 0.2 mV of the I-leading ring is left when the seed puts 10 mV on tank Q and
  * 1 mV on tank I in the Q-leading sense, 0.5 ns before en returns. The restart
  * grows from 10 mV, which at 85 C and low supply takes about 10 ns to settle,
  * so that record runs 35 ns.
  if $case = 4
    alterparam off_at=6n
    alterparam off_for=6n
    alterparam seed_at=11.5n
    alterparam seed_i=80u
    alterparam seed_q=-0.8m
    let stop = 35n
  end

  reset
  tran 4p $&stop 0 4p
  let lo0 = v(lo0_p)-v(lo0_n)
  let lo90 = v(lo90_p)-v(lo90_n)
  let lo180 = v(lo180_p)-v(lo180_n)
  let lo270 = v(lo270_p)-v(lo270_n)
  let tank_i = v(xdut.di_p)-v(xdut.di_n)
  let tank_q = v(xdut.dq_p)-v(xdut.dq_n)
  wrdata order_{$case}.txt lo0 lo90 lo180 lo270 tank_i tank_q
end
.endc
.end
