* startup: vdd ramp of 10 us with iref present, until output common mode and difference settle

.param amp=0 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
bcommon outcommon 0 v=(v(outp)+v(outn))/2
bdiff outdiff 0 v=v(outp)-v(outn)

.include trim.inc

.control
save outcommon outdiff

* the default truncation tolerance stalls at the end of the ramp (timestep too small at iref)
option trtol=1
tran 2u 2.5m

* settled: common mode within 10 mV and difference within 5 mV of their values at the end
meas tran common_end avg outcommon from=2.3m to=2.5m
meas tran diff_end avg outdiff from=2.3m to=2.5m
let common_error = abs(outcommon - common_end) - 0.01
let diff_error = abs(outdiff - diff_end) - 0.005
meas tran common_settle when common_error=0 cross=last
meas tran diff_settle when diff_error=0 cross=last
let settle = common_settle
if diff_settle > settle
  let settle = diff_settle
end
let settle_ms = settle * 1000
let common_end_v = common_end
echo "settle_ms = $&settle_ms"
echo "common_end_v = $&common_end_v"
.endc

.end
