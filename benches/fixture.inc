* filter, its driver, reference, trim pins and loads

.include ../spice/lpf.spice
.include nodeset.inc

* 1 uA reference with 100 MOhm across it
iref 0 iref 1u
rref 0 iref 100meg

* trim pins, driven to a code by the trim search
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

* differential driver, 1 kOhm per side, common mode following vcm
ecm drivecm 0 vcm 0 1
vsigp sigp drivecm dc 0 ac 0.5 sin(0 {amp} {freq})
vsign sign drivecm dc 0 ac 0.5 180 sin(0 {-amp} {freq})
rsigp sigp inp 1k
rsign sign inn 1k

* next stage, 10 pF on each output
cloadp outp 0 10p
cloadn outn 0 10p

* die temperature, read back by the trim search
btemp dietemp 0 v=temper
