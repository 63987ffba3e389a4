* startup: vdd ramp of 10 us, with iref present at the corner's temperature and arriving 0.3 ms late at -40 and 85 C, until output common mode and difference settle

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
* the corner's own temperature, carried as a string because every analysis makes a new plot
op
let own_temp = v(dietemp)
set own_text = "$&own_temp"
set held0 = "$&b0"
set held1 = "$&b1"
set held2 = "$&b2"
set held3 = "$&b3"
set held4 = "$&b4"

* iref present at the corner's own temperature, then iref late at -40 and at 85 C
set temps = ( $own_text -40 85 )
set late = 0
foreach case_temp $temps
  alterparam trim_b0 = $held0
  alterparam trim_b1 = $held1
  alterparam trim_b2 = $held2
  alterparam trim_b3 = $held3
  alterparam trim_b4 = $held4
  alterparam iref_late = $late
  alterparam nodeset_temp = $case_temp
  reset
  option temp=$case_temp
  save outcommon outdiff vcm pin4 vdd xdut.vg xdut.vsref xdut.xbody.nsg xdut.xbody.xshape.ng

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

  * the tuning block's and the shaping core's levels at the end, against the operating point
  meas tran vcm_end avg v(vcm) from=2.3m to=2.5m
  meas tran vg_end avg v(xdut.vg) from=2.3m to=2.5m
  meas tran vsref_end avg v(xdut.vsref) from=2.3m to=2.5m
  meas tran nsg_end avg v(xdut.xbody.nsg) from=2.3m to=2.5m
  meas tran core_end avg v(xdut.xbody.xshape.ng) from=2.3m to=2.5m
  set ends = "$&vcm_end $&vg_end $&vsref_end $&nsg_end $&core_end"
  let common_error_mv = abs(common_end - vcm_end) * 1000
  let diff_end_mv = abs(diff_end) * 1000
  set common_text = "$&common_error_mv"
  set diff_text = "$&diff_end_mv"
  set settle_text = "$&settle_ms"
  set common_end_text = "$&common_end_v"
  op
  let held = vector(5)
  let held[0] = v(vcm)
  let held[1] = v(xdut.vg)
  let held[2] = v(xdut.vsref)
  let held[3] = v(xdut.xbody.nsg)
  let held[4] = v(xdut.xbody.xshape.ng)
  compose ended values $ends
  let level_error_mv = maximum(abs(ended - held)) * 1000
  set level_text = "$&level_error_mv"

  * the shaping core's current, and at -40 C its sink on the offset line against that line's feeder
  let ip_na = @n.xdut.xbody.xshape.xbody.xm2.xm1.nsg13_hv_nmos[ids] * 1e9
  let iso_na = @n.xdut.xbody.xshape.xbody.xmko.nsg13_hv_nmos[ids] * 1e9
  let alpha = iso_na / (@n.xdut.xbody.xtune.xfo4.nsg13_hv_nmos[ids] * 1e9)
  set ip_text = "$&ip_na"
  set alpha_text = "$&alpha"

  * codes 0 and 31 at this temperature must differ by 31 units; at 3.0 V the offset device and the units
  * leave saturation at code 31 (vg_room), so the span is counted in the units that are switched in,
  * against one unit at the same code, and the offset device's own change is printed beside it
  alterparam trim_b0 = 0
  alterparam trim_b1 = 0
  alterparam trim_b2 = 0
  alterparam trim_b3 = 0
  alterparam trim_b4 = 0
  reset
  option temp=$case_temp
  op
  let offset_low = @n.xdut.xbody.xtune.xmi0.nsg13_hv_pmos[ids]
  let units = 0
  foreach bit 0 1 2 3 4
    let units = units + @n.xdut.xbody.xtune.xs{$bit}.xms.nsg13_hv_pmos[ids]
  end
  set offset_text = "$&offset_low"
  set units_low = "$&units"
  alterparam trim_b0 = 1
  alterparam trim_b1 = 1
  alterparam trim_b2 = 1
  alterparam trim_b3 = 1
  alterparam trim_b4 = 1
  reset
  option temp=$case_temp
  op
  let units = 0
  foreach bit 0 1 2 3 4
    let units = units + @n.xdut.xbody.xtune.xs{$bit}.xms.nsg13_hv_pmos[ids]
  end
  let span_units = (units - $units_low) / @n.xdut.xbody.xtune.xu4a.xm3.nsg13_hv_pmos[ids]
  let offset_change_pct = (@n.xdut.xbody.xtune.xmi0.nsg13_hv_pmos[ids] / $offset_text - 1) * 100

  echo "case: $case_temp C, iref late $late"
  echo "common_end_v = $common_end_text"
  echo "common_error_mv = $common_text"
  echo "diff_end_mv = $diff_text"
  echo "level_error_mv = $level_text"
  echo "core_ip_na = $ip_text"
  echo "span_units = $&span_units"
  echo "offset_change_pct = $&offset_change_pct"

  * a circuit stuck in a wrong state also looks settled, so any wrong level ends the run without a time
  let common_error_mv = $common_text
  let diff_end_mv = $diff_text
  let ip_na = $ip_text
  let alpha = $alpha_text
  let level_error_mv = $level_text
  if common_error_mv > 50
    echo "Error: startup: output common mode ends $&common_error_mv mV from vcm at $case_temp C"
    quit 1
  end
  if diff_end_mv > 20
    echo "Error: startup: differential output ends $&diff_end_mv mV from zero at $case_temp C"
    quit 1
  end
  if level_error_mv > 10
    echo "Error: startup: vcm, vg, vsref, nsg or the shaping core ends $&level_error_mv mV from its operating point at $case_temp C"
    quit 1
  end
  if ip_na < 38
    echo "Error: startup: the shaping core carries $&ip_na nA at $case_temp C, under 38 nA"
    quit 1
  end
  if abs(span_units - 31) > 1
    echo "Error: startup: codes 0 and 31 differ by $&span_units units at $case_temp C"
    quit 1
  end
  if abs($case_temp + 40) < 0.5
    echo "shaping_alpha = $alpha_text"
    if alpha < 0.2
      echo "Error: startup: the shaping at -40 C is $&alpha of the offset line, under 0.20"
      quit 1
    end
    if alpha > 0.32
      echo "Error: startup: the shaping at -40 C is $&alpha of the offset line, over 0.32"
      quit 1
    end
  end
  echo "settle_ms = $settle_text"
  set late = 1
end
.endc

.end
