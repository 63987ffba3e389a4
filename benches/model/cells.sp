* model cell sweep: current of the r1 cell into its summing node held at its level, over drop and gate level

xcore inp inn s1p s1n v1p v1n s2p s2n outp outn vg vcm vsref rt nsg vdd 0 rarray
vdd vdd 0 {vdd}

* every port held, the summing nodes at the level of the held code
vs1p s1p 0 @summing@
vs1n s1n 0 @summing@
vs2p s2p 0 @summing@
vs2n s2n 0 @summing@
vsref vsref 0 @vsref@
vcm vcm 0 @vcm@
vrt rt 0 @vcm@
* the sinks' gate level does not matter with every summing node held
vnsg nsg 0 0.7
vgate vg 0 @vg@
vinn inn 0 @vcm@
vv1p v1p 0 @vcm@
vv1n v1n 0 @vcm@
voutp outp 0 @vcm@
voutn outn 0 @vcm@

* the swept signal node
vinp inp 0 @vcm@

.control
dc vinp @inp_low@ @inp_high@ @inp_step@ vgate @vg_low@ @vg_high@ @vg_step@
let drop = v(inp) - v(s1p)
let level = v(vg) - v(s1p)
let current = -i(vinp)
set wr_singlescale
set wr_vecnames
wrdata cells.txt drop level current
.endc

.end
