* stability: differential and common-mode loops of both otas, each broken in place in the filter's body

.param amp=0 freq=2k
.include fixture.inc
.include probed.inc

xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0
+ s1p s1n s1p s1n y1p y1n v1p v1n cms1 cmi1 s2p s2n s2p s2n y2p y2n cms2 cmi2 vg vsref probed
vdd vdd 0 {vdd}

* differential probes between each ota's outputs (y) and the network (x)
vprobe1p v1p y1p dc 0 ac 0
vprobe1n v1n y1n dc 0 ac 0 180
iprobe1p 0 v1p dc 0 ac 0
iprobe1n 0 v1n dc 0 ac 0 180
vprobe2p outp y2p dc 0 ac 0
vprobe2n outn y2n dc 0 ac 0 180
iprobe2p 0 outp dc 0 ac 0
iprobe2n 0 outn dc 0 ac 0 180

* common-mode probes between the sense tap (y) and the cmfb input (x), whose gate load stays on x
vprobe1c cmi1 cms1 dc 0 ac 0
iprobe1c 0 cmi1 dc 0 ac 0
vprobe2c cmi2 cms2 dc 0 ac 0
iprobe2c 0 cmi2 dc 0 ac 0

.include trim.inc

.control
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0

* middlebrook double injection, one probe pair active per run
alter @vprobe1p[acmag] = 0.5
alter @vprobe1n[acmag] = 0.5
ac dec 20 100 100meg
alter @vprobe1p[acmag] = 0
alter @vprobe1n[acmag] = 0
alter @iprobe1p[acmag] = 0.5
alter @iprobe1n[acmag] = 0.5
ac dec 20 100 100meg
alter @iprobe1p[acmag] = 0
alter @iprobe1n[acmag] = 0

alter @vprobe1c[acmag] = 1
ac dec 20 100 100meg
alter @vprobe1c[acmag] = 0
alter @iprobe1c[acmag] = 1
ac dec 20 100 100meg
alter @iprobe1c[acmag] = 0

alter @vprobe2p[acmag] = 0.5
alter @vprobe2n[acmag] = 0.5
ac dec 20 100 100meg
alter @vprobe2p[acmag] = 0
alter @vprobe2n[acmag] = 0
alter @iprobe2p[acmag] = 0.5
alter @iprobe2n[acmag] = 0.5
ac dec 20 100 100meg
alter @iprobe2p[acmag] = 0
alter @iprobe2n[acmag] = 0

alter @vprobe2c[acmag] = 1
ac dec 20 100 100meg
alter @vprobe2c[acmag] = 0
alter @iprobe2c[acmag] = 1
ac dec 20 100 100meg

* t = (tv ti - 1) / (tv + ti + 2), with tv = -vy/vx and ti = -iy/ix
let tv = -(ac1.v(y1p) - ac1.v(y1n)) / (ac1.v(v1p) - ac1.v(v1n))
let iy = -(ac2.i(vprobe1p) - ac2.i(vprobe1n))
let ti = -iy / (iy + 1)
let loop_dm_int1 = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac3.v(cms1) / ac3.v(cmi1)
let iy = -ac4.i(vprobe1c)
let ti = -iy / (iy + 1)
let loop_cm_int1 = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac5.v(y2p) - ac5.v(y2n)) / (ac5.v(outp) - ac5.v(outn))
let iy = -(ac6.i(vprobe2p) - ac6.i(vprobe2n))
let ti = -iy / (iy + 1)
let loop_dm_int2 = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac7.v(cms2) / ac7.v(cmi2)
let iy = -ac8.i(vprobe2c)
let ti = -iy / (iy + 1)
let loop_cm_int2 = (tv * ti - 1) / (tv + ti + 2)
.endc

.include margin.inc

.end
