tobquad step: the time step's and the integration method's effect on the frequency
.include ../cells/tobquad.spice
.param band_level=0 band_to=0 band_at=1 tune_level=0.1
+ en_start=1 en_at=0.1n off_at=1 off_for=2n
.include tobquad_pins.inc

* KICK
* 1 mV differential on tank I: 0.8 fC into 0.8 pF
Ikick xdut.di_n xdut.di_p pulse(0 80u 0 1p 1p 10p)

* Outside CI, run by `make step-check`. At the bottom of the low range, the top
* of the high range and the two band centres found at tt (vtune 0.788 and
* 0.869 V, where K_VCO is steepest), the same 16 ns record four ways: gear at 2 ps (the
* benches' former setting), trapezoidal at 4 ps (their setting now), and
* trapezoidal at 2 and 1 ps, whose difference shows how far each lies from the
* step-converged frequency (trapezoidal's error goes as the step squared).
* reset restores the deck's .options, so each way sets its method after it.
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach index 1 2 3 4
  if $index = 1
    set point = b0_lo
    alterparam band_level=0
    alterparam band_to=0
    alterparam tune_level=0.1
  end
  if $index = 2
    set point = b0_mid
    alterparam band_level=0
    alterparam band_to=0
    alterparam tune_level=0.788
  end
  if $index = 3
    set point = b1_mid
    alterparam band_level=1
    alterparam band_to=1
    alterparam tune_level=0.869
  end
  if $index = 4
    set point = b1_hi
    alterparam band_level=1
    alterparam band_to=1
    alterparam tune_level=1.1
  end
  foreach order 1 2 3 4
    if $order = 1
      set way = gear2
      reset
      option method=gear
      tran 2p 16n 0 2p
    end
    if $order = 2
      set way = trap4
      reset
      option method=trap
      tran 4p 16n 0 4p
    end
    if $order = 3
      set way = trap2
      reset
      option method=trap
      tran 2p 16n 0 2p
    end
    if $order = 4
      set way = trap1
      reset
      option method=trap
      tran 1p 16n 0 1p
    end
    let tank_i = v(xdut.di_p)-v(xdut.di_n)
    let lo0 = v(lo0_p)-v(lo0_n)
    wrdata step_{$point}_{$way}.txt tank_i lo0
  end
end
.endc
.end
