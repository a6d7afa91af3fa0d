tobquad_bias: reference levels, bias current and band inverter edges
.include ../../cells/tobquad_bias.spice
.options method=gear reltol=1e-4

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vsense vdd vdd_bias 0
Iref vdd_bias iref 100u
Vband band_src 0 pwl(0 0 2n 0 2.05n {vdd})
Rband band_src band 1k
Xbias iref band vdd en_sw nb_core nb_buf vg sw swb vdd_bias 0 tobquad_bias

* LOADS
* tail gates of the core (7.5 pF), the tails of the other three buffers on
* their degeneration devices, bank switch gates
XLcore nb_core 0 cap_cmim w=70.6u l=70.6u
XLtail1 load_top nb_buf load_low1 0 sg13_lv_nmos w=400u l=0.8u ng=20
XLdeg1 load_low1 vdd 0 0 sg13_lv_nmos w=16u l=0.13u ng=2
XLtail2 load_top nb_buf load_low2 0 sg13_lv_nmos w=400u l=0.8u ng=20
XLdeg2 load_low2 vdd 0 0 sg13_lv_nmos w=16u l=0.13u ng=2
XLtail3 load_top nb_buf load_low3 0 sg13_lv_nmos w=400u l=0.8u ng=20
XLdeg3 load_low3 vdd 0 0 sg13_lv_nmos w=16u l=0.13u ng=2
Vload load_top 0 0.35
XLsw sw 0 cap_cmim w=18.3u l=18.3u

* BUFFER TAIL
* One buffer's en switch, tail and degeneration device, drain held at 0.35 V
XMen tail en_sw tail_mid 0 sg13_lv_nmos w=160u l=0.13u ng=16
XMtail tail_mid nb_buf tail_low 0 sg13_lv_nmos w=400u l=0.8u ng=20
XMdeg tail_low vdd 0 0 sg13_lv_nmos w=16u l=0.13u ng=2
Vtail tail 0 0.35
Vhalf half 0 {vdd/2}

.control
set num_threads=1
op
let ibias_ma = i(vsense)*1e3
let ibuf_ma = -i(vtail)*1e3
echo "ibias_ma = $&ibias_ma"
echo "nb_core_v = $&v(nb_core)"
echo "nb_buf_v = $&v(nb_buf)"
echo "vg_v = $&v(vg)"
echo "en_sw_v = $&v(en_sw)"
echo "buffer_tail_ma = $&ibuf_ma"
tran 5p 5n
meas tran sw_fall_s when v(sw)=v(half) fall=1
meas tran swb_rise_s when v(swb)=v(half) rise=1
let sw_delay_ps = (sw_fall_s - 2.025e-9)*1e12
let swb_delay_ps = (swb_rise_s - 2.025e-9)*1e12
echo "sw_delay_ps = $&sw_delay_ps"
echo "swb_delay_ps = $&swb_delay_ps"
.endc
.end
