* cells: thd of the r1 cell pair into summing nodes held at the summing level, 0.8 Vpp differential at 500 Hz

.include ../spice/rarray.spice

xdut inp inn s1p s1n v1p v1n s2p s2n outp outn vg vcm vsref rt nsg vdd 0 rarray
vdd vdd 0 {vdd}

* summing level, with every summing node held on it through its own ammeter
* the cells' bodies sit on their sources, so the level itself does not shape them
vsref vsref 0 0.35
vs1p s1p vsref 0
vs1n s1n vsref 0
vs2p s2p vsref 0
vs2n s2n vsref 0

* stack current in place of the dac, set at 27 C below
istack vdd vg 1.5u

* the other cells' far ends, the replica cell and the sink master, as the tuning block holds them
ev1p v1p 0 vcm 0 1
ev1n v1n 0 vcm 0 1
eoutp outp 0 vcm 0 1
eoutn outn 0 vcm 0 1
ert rt 0 vcm 0 1
fsink vdd nsg ert 1

* driver, 1 kOhm per side around vcm, with a dc split for the conductance search
ecm drivecm 0 vcm 0 1
vsigp sigp drivecm dc 0.01 sin(0 0.2 500)
vsign sign drivecm dc -0.01 sin(0 -0.2 500)
rsigp sigp inp 1k
rsign sign inn 1k

btemp dietemp 0 v=temper

.control
* stack current that sets the pair to 330 kOhm at 27 C, then back to the row's temperature
option noopiter
op
let level = v(dietemp)
set corner_temp = "$&level"
option temp=27
dc istack 0.3u 6u 0.05u
let pair_us = (i(vs1p) - i(vs1n)) / (v(inp) - v(inn)) * 1e6
meas dc stack_current when pair_us=3.0303
let stack_ua = stack_current * 1e6
echo "stack_ua = $&stack_ua"
alter istack dc = $&stack_current
option temp=$corner_temp

* levels at rest, then the tone
alter vsigp dc = 0
alter vsign dc = 0
op
let vg_v = v(vg) - v(vsref)
let drop_v = v(vcm) - v(vsref)
echo "ub_v = $&vg_v"
echo "u0_v = $&drop_v"
save i(vs1p) i(vs1n)
tran 10u 5m
let outdiff = i(vs1p) - i(vs1n)
.endc

.include harmonics.inc

.end
