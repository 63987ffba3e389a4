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
.endc
