* startup: vdd ramp of 10 us with iref present, until output common mode and difference settle

.param amp=0 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
bcommon outcommon 0 v=(v(outp)+v(outn))/2
bdiff outdiff 0 v=v(outp)-v(outn)

.include trim.inc

.control
save outcommon outdiff vcm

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

* a circuit stuck in a wrong state also looks settled, so the time is printed only for the right one
meas tran vcm_end avg v(vcm) from=2.3m to=2.5m
let common_error_mv = abs(common_end - vcm_end) * 1000
let diff_end_mv = abs(diff_end) * 1000
echo "common_end_v = $&common_end_v"
echo "common_error_mv = $&common_error_mv"
echo "diff_end_mv = $&diff_end_mv"
if common_error_mv < 50
  if diff_end_mv < 20
    echo "settle_ms = $&settle_ms"
  else
    echo "startup: differential output ends $&diff_end_mv mV from zero, no settling time"
  end
else
  echo "startup: output common mode ends $&common_error_mv mV from vcm, no settling time"
end
.endc

.end
