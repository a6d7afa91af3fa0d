tobquad order: I must lead after a full-swing wrong-sense start in each range and an enable from a wrong-sense seed
.include ../cells/tobquad.spice
.param band_level=0 band_to=0 band_at=1 tune_level=0.6
+ en_start=1 en_at=0.1n off_at=1 off_for=2n
+ kick_i=80u kick_q=0 quarter=50p nudge_q=0 kick_at=0
.include tobquad_pins.inc

* KICKS
* kick_q against the sign of kick_i, a quarter period later, seeds Q leading. 40 mA for
* 10 ps puts 0.4 pC on a 0.8 pF tank: the wrong sense starts at full swing.
Ikick xdut.di_n xdut.di_p pulse(0 {kick_i} {kick_at} 1p 1p 10p)
Ikickq xdut.dq_n xdut.dq_p pulse(0 {kick_q} {kick_at+quarter} 1p 1p 10p)
Inudge xdut.dq_n xdut.dq_p pulse(0 {nudge_q} 3n 1p 1p 10p)

.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A quarter period at vtune 0.6 V: 50 ps in band 0 (about 5.0 GHz), 46 ps in band 1
foreach case 1 2 5
  alterparam band_level=0
  alterparam band_to=0
  alterparam en_start=1
  alterparam en_at=0.1n
  alterparam kick_i=80u
  alterparam kick_q=0
  alterparam quarter=50p
  alterparam nudge_q=0
  alterparam kick_at=0
  let stop = 25n

  * FULL-SWING WRONG SENSE, EACH BAND
  if $case = 1
    alterparam kick_i=40m
    alterparam kick_q=-40m
    alterparam nudge_q=80u
  end
  if $case = 2
    alterparam band_level=1
    alterparam band_to=1
    alterparam kick_i=40m
    alterparam kick_q=-40m
    alterparam quarter=46p
    alterparam nudge_q=80u
  end

  * ENABLE FROM A 10:1 WRONG-SENSE SEED
  if $case = 5
    alterparam en_start=0
    alterparam en_at=0.5n
    alterparam kick_at=0.5n
    alterparam kick_i=8u
    alterparam kick_q=-80u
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
