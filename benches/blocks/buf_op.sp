tobquad_buf: tail operating point of the buffer bench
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
let tail_margin_v = @n.xbuf.xtail.nsg13_lv_nmos[vds] - @n.xbuf.xtail.nsg13_lv_nmos[vdss]
let tail_ma = i(vsense)*1e3
echo "tail_v = $&v(xbuf.tail)"
echo "tail_margin_v = $&tail_margin_v"
echo "tail_ma = $&tail_ma"
.endc
.end
