* supply: vdd current of the trimmed filter in transient, inputs at vcm

.param amp=0 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 {vdd}

.include trim.inc

.control
save i(vdd) i(vsigp)
tran 5u 1m
meas tran supply avg i(vdd) from=0.5m to=1m
meas tran driver avg i(vsigp) from=0.5m to=1m
let idd_ua = -supply * 1e6
* the driver sources this current into each input pin
let input_ua = -driver * 1e6
echo "idd_ua = $&idd_ua"
echo "input_ua = $&input_ua"
.endc

.end
