tobquad_bias: reference levels, bias current and band inverter edges
.include ../../cells/tobquad_bias.spice
.options method=gear reltol=1e-4

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vsense vdd vdd_bias 0
Iref vdd_bias iref 100u
Vband band_src 0 pwl(0 0 2n 0 2.05n {vdd})
Rband band_src band 1k
Xbias iref band nb_core nb_buf vg sw swb vdd_bias 0 tobquad_bias

* LOADS
* tail gates of the core (7.5 pF) and of three more buffers (6.5 pF), bank switch gates
XLcore nb_core 0 cap_cmim w=70.6u l=70.6u
XLbuf nb_buf 0 cap_cmim w=65.9u l=65.9u
XLsw sw 0 cap_cmim w=18.3u l=18.3u

* BUFFER TAIL
* One buffer's tail and en switch, drain held at 0.35 V
XMtail tail_dummy nb_buf tail_source 0 sg13_lv_nmos w=400u l=0.8u ng=20
XMen tail_source vdd 0 0 sg13_lv_nmos w=16u l=0.13u ng=2
Vtail tail_dummy 0 0.35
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
