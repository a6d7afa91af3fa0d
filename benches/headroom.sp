tobquad headroom: Vds - Vdsat of every tail and en switch at the operating point
.include ../cells/tobquad.spice
.param band_level=0 band_to=0 band_at=1 tune_level=0.6
+ en_start=1 en_at=0.1n off_at=1 off_for=2n
.include tobquad_pins.inc

.control
set num_threads=1
op

* CORE TAILS
* The least margin of the sixteen units; they share drain and gate, so they sit alike
let core_margin = 10
foreach side i q
  foreach unit 1 2 3 4 5 6 7 8
    let margin = @n.xdut.xc.xt{$side}{$unit}.nsg13_lv_nmos[vds] - @n.xdut.xc.xt{$side}{$unit}.nsg13_lv_nmos[vdss]
    if margin < core_margin
      let core_margin = margin
    end
  end
  let switch_v = @n.xdut.xc.xe{$side}.nsg13_lv_nmos[vds]
  let tail_ma = @n.xdut.xc.xe{$side}.nsg13_lv_nmos[ids]*1e3
  echo "core_switch_v = $&switch_v"
  echo "core_tail_ma = $&tail_ma"
  let unit_vds = @n.xdut.xc.xt{$side}1.nsg13_lv_nmos[vds]
  let unit_vdss = @n.xdut.xc.xt{$side}1.nsg13_lv_nmos[vdss]
  echo "core_unit_vds = $&unit_vds"
  echo "core_unit_vdss = $&unit_vdss"
end
echo "core_tail_margin_v = $&core_margin"

* BUFFER TAILS
let buf_margin = 10
foreach buffer 0 90 180 270
  let margin = @n.xdut.xb{$buffer}.xtail.nsg13_lv_nmos[vds] - @n.xdut.xb{$buffer}.xtail.nsg13_lv_nmos[vdss]
  if margin < buf_margin
    let buf_margin = margin
  end
end
let switch_v = @n.xdut.xb0.xen.nsg13_lv_nmos[vds]
let tail_ma = @n.xdut.xb0.xen.nsg13_lv_nmos[ids]*1e3
echo "buf_switch_v = $&switch_v"
echo "buf_tail_ma = $&tail_ma"
let unit_vds = @n.xdut.xb0.xtail.nsg13_lv_nmos[vds]
let unit_vdss = @n.xdut.xb0.xtail.nsg13_lv_nmos[vdss]
echo "buf_unit_vds = $&unit_vds"
echo "buf_unit_vdss = $&unit_vdss"
echo "nb_core_v = $&v(xdut.nb_core)"
echo "nb_buf_v = $&v(xdut.nb_buf)"
echo "buf_tail_margin_v = $&buf_margin"
.endc
.end
