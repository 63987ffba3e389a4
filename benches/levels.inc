* levels at the held code
.control
op
let vg_v = v(xdut.vg)
let vsref_v = v(xdut.vsref)
let summing_v = v(xdut.s1p)
let vcm_v = v(vcm)
let vg_room_v = v(vdd) - 0.1 - v(xdut.vg)
let drop_v = v(vcm) - v(xdut.s1p)
echo "vg_v = $&vg_v"
echo "vsref_v = $&vsref_v"
echo "summing_v = $&summing_v"
echo "vcm_v = $&vcm_v"
echo "vg_room_v = $&vg_room_v"
echo "drop_v = $&drop_v"

* summing nodes above vsref
foreach node s1p s1n s2p s2n
  let gap = (v(xdut.$node) - v(xdut.vsref)) * 1000
  set name = gap_{$node}_mv
  echo "$name = $&gap"
end

* dac current and its output devices' room above saturation, for the bits that are set
let dac = @n.xdut.xbody.xtune.xmi0.nsg13_hv_pmos[ids]
let dac_margin = v(vdd) - v(xdut.vg) - @n.xdut.xbody.xtune.xmi0.nsg13_hv_pmos[vdss]
let offset_margin_v = dac_margin
foreach bit 0 1 2 3 4
  let dac = dac + @n.xdut.xbody.xtune.xs{$bit}.xms.nsg13_hv_pmos[ids]
  let level = v(trim{$bit})
  let set_bit = level gt v(vdd) / 2
  set pin{$bit} = "$&set_bit"
  if set_bit > 0
    let unit_margin = v(xdut.xbody.xtune.xu{$bit}a.n2) - v(xdut.xbody.xtune.d{$bit}) - @n.xdut.xbody.xtune.xu{$bit}a.xm3.nsg13_hv_pmos[vdss]
    if unit_margin < dac_margin
      let dac_margin = unit_margin
    end
  end
end
let dac_ua = dac * 1e6
echo "dac_ua = $&dac_ua"

* shaping generator: its core current, the sink on the offset line and the source into the units' line
* (all ten devices), and the offset device's own current, which shows alpha where the total does not
let ip_na = @n.xdut.xbody.xshape.xbody.xm2.xm1.nsg13_hv_nmos[ids] * 1e9
let iso_na = @n.xdut.xbody.xshape.xbody.xmko.nsg13_hv_nmos[ids] * 1e9
let isu_na = 0
foreach unit a b c d e f g h i j
  let isu_na = isu_na + @n.xdut.xbody.xshape.xbody.xmu{$unit}.nsg13_hv_pmos[ids] * 1e9
end
let offset_ua = @n.xdut.xbody.xtune.xmi0.nsg13_hv_pmos[ids] * 1e6
echo "ip_na = $&ip_na"
echo "iso_na = $&iso_na"
echo "isu_na = $&isu_na"
echo "offset_ua = $&offset_ua"
echo "offset_margin_v = $&offset_margin_v"
echo "dac_margin_v = $&dac_margin"
.endc
