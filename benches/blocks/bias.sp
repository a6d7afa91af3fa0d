tobquad_bias: reference levels, bias current and band inverter edges
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../cells/tobquad_bias.spice
.options method=gear reltol=1e-4

* SUPPLY AND PINS
Vdd vdd 0 1.2
Vsense vdd vdd_bias 0
Iref vdd_bias iref 100u
Vband band_src 0 pwl(0 0 2n 0 2.05n 1.2)
Rband band_src band 1k
Xbias iref band nb_core nb_buf vg sw swb vdd_bias 0 tobquad_bias

* LOADS
* tail gates of the core (1.3 pF) and of four buffers (0.6 pF), bank switch gates
XLcore nb_core 0 cap_cmim w=29.4u l=29.4u
XLbuf nb_buf 0 cap_cmim w=20u l=20u
XLsw sw 0 cap_cmim w=18.3u l=18.3u
XMbuf tail_dummy nb_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
Vtail tail_dummy 0 0.3

.control
set num_threads=1
op
let ibias_ma = i(vsense)*1e3
let ibuf_ua = -i(vtail)*1e6
echo "ibias_ma = $&ibias_ma"
echo "nb_core_v = $&v(nb_core)"
echo "nb_buf_v = $&v(nb_buf)"
echo "vg_v = $&v(vg)"
echo "buffer_unit_ua = $&ibuf_ua"
tran 5p 5n
meas tran sw_fall_ns when v(sw)=0.6 fall=1
meas tran swb_rise_ns when v(swb)=0.6 rise=1
let sw_delay_ps = (sw_fall_ns - 2.025e-9)*1e12
let swb_delay_ps = (swb_rise_ns - 2.025e-9)*1e12
echo "sw_delay_ps = $&sw_delay_ps"
echo "swb_delay_ps = $&swb_delay_ps"
.endc
.end
