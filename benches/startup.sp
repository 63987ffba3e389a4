* startup: vdd ramp of 10 us, with iref present and with iref arriving 0.3 ms late, until output common mode and difference settle

.param amp=0 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref pin0 pin1 pin2 pin3 pin4 vdd 0 lpf

* trim pins from logic on the same supply, so a high bit rises with vdd through the driver's 1 kOhm
btrim0 drive0 0 v=v(vdd)*u(v(trim0)-1)
btrim1 drive1 0 v=v(vdd)*u(v(trim1)-1)
btrim2 drive2 0 v=v(vdd)*u(v(trim2)-1)
btrim3 drive3 0 v=v(vdd)*u(v(trim3)-1)
btrim4 drive4 0 v=v(vdd)*u(v(trim4)-1)
rtrim0 drive0 pin0 1k
rtrim1 drive1 pin1 1k
rtrim2 drive2 pin2 1k
rtrim3 drive3 pin3 1k
rtrim4 drive4 pin4 1k
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
bcommon outcommon 0 v=(v(outp)+v(outn))/2
bdiff outdiff 0 v=v(outp)-v(outn)

.include trim.inc

.control
foreach late 0 1
  alterparam iref_late = $late
  reset
  save outcommon outdiff vcm pin4 vdd xdut.vg xdut.vsref xdut.xbody.nsg

  * the default truncation tolerance stalls at the end of the ramp (timestep too small at iref)
  * at vdd = 0 and -40 C every device is off and the extracted core's nodes between cell fingers
  * float, so the operating point at t = 0 crawls through gmin stepping for more than half an hour;
  * 1 TOhm from every node to ground gives them the discharged level of a chip before power-up
  * and draws 3 pA at 3 V, against the 1 uA reference
  option trtol=1 rshunt=1e12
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

  * the tuning block's levels at the end, against the operating point of the same code and conditions
  meas tran vcm_end avg v(vcm) from=2.3m to=2.5m
  meas tran vg_end avg v(xdut.vg) from=2.3m to=2.5m
  meas tran vsref_end avg v(xdut.vsref) from=2.3m to=2.5m
  meas tran nsg_end avg v(xdut.xbody.nsg) from=2.3m to=2.5m
  set ends = "$&vcm_end $&vg_end $&vsref_end $&nsg_end"
  let common_error_mv = abs(common_end - vcm_end) * 1000
  let diff_end_mv = abs(diff_end) * 1000
  set common_text = "$&common_error_mv"
  set diff_text = "$&diff_end_mv"
  set settle_text = "$&settle_ms"
  set common_end_text = "$&common_end_v"
  op
  let held = vector(4)
  let held[0] = v(vcm)
  let held[1] = v(xdut.vg)
  let held[2] = v(xdut.vsref)
  let held[3] = v(xdut.xbody.nsg)
  compose ended values $ends
  let level_error_mv = maximum(abs(ended - held)) * 1000

  echo "case: iref late $late"
  echo "common_end_v = $common_end_text"
  echo "common_error_mv = $common_text"
  echo "diff_end_mv = $diff_text"
  echo "level_error_mv = $&level_error_mv"

  * a circuit stuck in a wrong state also looks settled, so the time is printed only for the right one
  let common_error_mv = $common_text
  let diff_end_mv = $diff_text
  if common_error_mv < 50
    if diff_end_mv < 20
      if level_error_mv < 10
        echo "settle_ms = $settle_text"
      else
        echo "startup: vcm, vg, vsref or nsg ends $&level_error_mv mV from its operating point, no settling time"
      end
    else
      echo "startup: differential output ends $&diff_end_mv mV from zero, no settling time"
    end
  else
    echo "startup: output common mode ends $&common_error_mv mV from vcm, no settling time"
  end
end
.endc

.end
