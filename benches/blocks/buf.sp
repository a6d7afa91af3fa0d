tobquad_buf: swing at 5.85 GHz into 60 fF per side, input capacitance, pole
.include ../../cells/tobquad_buf.spice
.include ../../cells/tobquad_bias.spice
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
* nb_buf from the bias block itself; the buffer has a supply of its own
Vdd vdd 0 {vdd}
Vsense vdd vdd_buf 0
Iref vdd iref 100u
Xbias iref 0 vdd en_sw nb_core nb_buf vg sw swb vdd 0 tobquad_bias

* TANK DRIVE
* 0.5 V differential amplitude at DC = vdd, 50 ohm per side
Vinp source_p 0 dc {vdd} ac 1 sin({vdd} 0.25 5.85g)
Vinn source_n 0 dc {vdd} ac 1 180 sin({vdd} 0.25 5.85g 0 0 180)
Rsourcep source_p inp 50
Rsourcen source_n inn 50
Xbuf inp inn outp outn nb_buf vdd vdd_buf 0 tobquad_buf

* MIXER LOAD
XLoadp outp 0 cap_cmim w=6.32u l=6.32u
XLoadn outn 0 cap_cmim w=6.32u l=6.32u

.control
set num_threads=1
op
let tail_ma = i(vsense)*1e3
echo "tail_ma = $&tail_ma"

ac dec 40 1g 100g
let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_low_db find gain_db at=1g
let gain_cut_db = gain_low_db - 3
meas ac pole_hz when gain_db=gain_cut_db
let pole_ghz = pole_hz/1e9
echo "pole_ghz = $&pole_ghz"

ac lin 1 5.85g 5.85g
let admittance = (v(source_p)-v(inp))/50/v(inp)
let cin_ff = imag(admittance)/(2*pi*5.85e9)*1e15
echo "cin_ff = $&cin_ff"

tran 0.5p 4n
let out_diff = v(outp)-v(outn)
let out_cm = (v(outp)+v(outn))/2
let supply = i(vsense)
meas tran out_max max out_diff from=2.5n to=4n
meas tran out_min min out_diff from=2.5n to=4n
meas tran out_cm_v avg out_cm from=2.5n to=4n
meas tran idd avg supply from=2.5n to=4n
let swing_mvpp = (out_max-out_min)*1e3
let idd_ma = idd*1e3
echo "swing_mvpp = $&swing_mvpp"
echo "idd_ma = $&idd_ma"
echo "out_cm_v = $&out_cm_v"
.endc
.end
