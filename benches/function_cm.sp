* function_cm: the function bench with the inputs' common mode 50 mV above vcm, trimmed at vcm

.param amp=0.2 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 {vdd}

.include trim.inc

* the trim runs at vcm, as at test, and the application's driver is then 50 mV off
.control
alterparam cm_offset = 0.05
reset
.endc

.include levels.inc
.include tone.inc

.control
meas tran input_common avg v(inp) from=2.5m to=3.5m
meas tran reference avg v(vcm) from=2.5m to=3.5m
let cm_offset_mv = (input_common - reference) * 1000
echo "cm_offset_mv = $&cm_offset_mv"
.endc

.end
