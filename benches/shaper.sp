* shaper: shaping current on copies of the dac's lines over temperature, and its core loop

.include shaper_circuit.inc

.control
* 1 TOhm from every node keeps the unpowered nodes of the start-up transient at ground
option rshunt=1e12 trtol=1 maxord=2
set ptat = @n.xdut.xbody.xm2.xm1.nsg13_hv_nmos[ids]
set ctat = @n.xdut.xbody.xm3.xm1.nsg13_hv_nmos[ids]
set copy = @n.xdut.xbody.xmp4.xm1.nsg13_hv_pmos[ids]
set feed = @n.xdut.xbody.xsc.xm1.nsg13_hv_pmos[ids]

* operating point from zero at the run's own conditions
save {$ptat}
op
let value = {$ptat} * 1e9
echo "ip_op_na = $&value"

* levels over temperature, swept from 27 C to either end
save vdd {$ptat} {$ctat} {$copy} {$feed} viso#branch visu#branch vio#branch viu#branch viop#branch viup#branch vblock#branch
dc temp 27 85 1
set hot = $curplot
dc temp 27 -40 -1
set cold = $curplot
foreach plot $hot $cold
  setplot $plot
  let ip = {$ptat} * 1e9
  let iso = i(viso) * 1e9
  let isu = i(visu) * 1e9
  let excess = abs({$ctat}) - abs({$copy}) - abs({$feed})
end

* 27 C
setplot $cold
let value = ip[0]
echo "ip_27_na = $&value"
let value = -i(vblock)[0] * 1e6
echo "idd_ua = $&value"
let value = v(vdd)[0]
set vdd_level = "$&value"
let value = iso[0]
echo "iso_27_na = $&value"

* -40 C, each shaped line against the unshaped one
let last = length(ip) - 1
let value = ip[last]
set ip_m40 = "$&value"
echo "ip_m40_na = $&value"
let value = iso[last]
echo "iso_m40_na = $&value"
let value = isu[last]
echo "isu_m40_na = $&value"
let alpha = i(vio)[last] / i(viop)[last] - 1
echo "alpha = $&alpha"
let unit_fall = 1 - i(viu)[last] / i(viup)[last]
echo "unit_fall = $&unit_fall"
let isu_iso_ratio = isu[last] / iso[last]
echo "isu_iso_ratio = $&isu_iso_ratio"

* 85 C
setplot $hot
let last = length(ip) - 1
let value = ip[last]
set ip_85 = "$&value"
echo "ip_85_na = $&value"
let value = iso[last]
echo "iso_85_na = $&value"

* t0 where ic meets the copy of ip and the start-up feed, which is where the clip acts
* both sweeps step 1 K from 27 C
setplot $cold
let direction = -1
if excess[0] > 0
  setplot $hot
  let direction = 1
end
let k = 0
let t0_c = 1000
while k < length(excess) - 1
  if excess[k] * excess[k + 1] <= 0
    let t0_c = 27 + direction * (k + excess[k] / (excess[k] - excess[k + 1]))
    let k = length(excess)
  end
  let k = k + 1
end
if t0_c < 1000
  echo "t0_c = $&t0_c"
else
  echo "shaper: ic does not cross the copy of ip from -40 to 85 C"
end

* return ratio of the core loop, double injection at the second copy's nmos gate line
delete all
save ngx ngy vprobe#branch
set loop_db = -1000
set loop_pm = 1000
foreach t -40 27 85
  set temp = $t
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 10 1 100meg
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 10 1 100meg
  set current_plot = $curplot
  let tv = -{$voltage_plot}.ngy / {$voltage_plot}.ngx
  let iy = -{$current_plot}.vprobe#branch
  let ti = -iy / (iy + 1)
  let ratio = (tv * ti - 1) / (tv + ti + 2)
  let ratio_db = db(ratio)
  let ratio_deg = 180 / pi * cph(ratio)
  meas ac peak_db max ratio_db
  echo "shaper: core loop at $t C peaks at $&peak_db dB"
  let largest = $loop_db
  if peak_db > largest
    set loop_db = "$&peak_db"
  end
  if peak_db > 0
    meas ac crossing when ratio_db=0 fall=last
    meas ac phase_at find ratio_deg at=crossing
    let margin = 180 + phase_at
    let margin = margin - 360 * floor((margin + 180) / 360)
    let least = $loop_pm
    if margin < least
      set loop_pm = "$&margin"
    end
  end
end
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
echo "loop_db = $loop_db"
let least = $loop_pm
if least < 1000
  echo "loop_pm_deg = $loop_pm"
end
.endc

.end
