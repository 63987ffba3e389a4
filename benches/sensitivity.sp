* sensitivity: dc output shift from each ota's input offset and from an error current at each summing node

.param amp=0 freq=2k
.include fixture.inc
.include probed.inc

xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0
+ s1p s1n x1p x1n y1p y1n y1p y1n cmi1 cmi1 s2p s2n x2p x2n outp outn cmi2 cmi2 vg vsref
+ rt rt vpr vpr fx fx probed
vdd vdd 0 {vdd}

* test sources, all zero until altered
vos1 x1p s1p dc 0
vzero1 x1n s1n dc 0
vos2 x2p s2p dc 0
vzero2 x2n s2n dc 0
ierr1 0 s1p dc 0
ierr2 0 s2p dc 0

.include trim.inc

.control
* every op makes a new plot, so the base output is carried as a string
op
let base = v(outp) - v(outn)
set base_text = "$&base"

alter vos1 1m
op
let ota1_gain = (v(outp) - v(outn) - $base_text) / 1e-3
echo "ota1_gain = $&ota1_gain"
alter vos1 0

alter vos2 1m
op
let ota2_gain = (v(outp) - v(outn) - $base_text) / 1e-3
echo "ota2_gain = $&ota2_gain"
alter vos2 0

* 1 nA into one summing node stands for a sink or cell current error
alter ierr1 1n
op
let node1_mv_per_na = (v(outp) - v(outn) - $base_text) / 1e-9 * 1e-6
echo "node1_mv_per_na = $&node1_mv_per_na"
alter ierr1 0

alter ierr2 1n
op
let node2_mv_per_na = (v(outp) - v(outn) - $base_text) / 1e-9 * 1e-6
echo "node2_mv_per_na = $&node2_mv_per_na"
alter ierr2 0
.endc

.end
