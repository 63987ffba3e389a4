* ota1 loop: differential and common-mode return ratios of the first integrator's ota in its integrator

.include ../spice/ota1.spice

* integrator loads, each cell as its conductance at rest
.param rcell=330k rfar=165k icell=8u ifloor=1.5u cout=10p
.param vsref=0.45
.param vcm={vsref < 0.4 ? 1.0 : vsref < 0.6 ? 1.3 : 1.5}

vdd vdd 0 {vdd}
vsref sref 0 {vsref}
vcmref cmref 0 {vcm}
ibias ibias 0 1u
* the ota's load mirror is 1:8, so the pull is an eighth of the output current
iload iload 0 {(icell+ifloor)/8}

xota inp inn outp outn cmref cms cmi ibias iload vdd 0 ota1

* differential probe between the ota outputs (y) and the network (x)
vprobep xp outp dc 0 ac 0.5
vproben xn outn dc 0 ac 0.5 180
iprobep 0 xp dc 0 ac 0.5
iproben 0 xn dc 0 ac 0.5 180

* common-mode probe between CMS (y) and CMI (x)
vprobec cmi cms dc 0 ac 1
iprobec 0 cmi dc 0 ac 1

* 170 pF integrating capacitors, top plate on the summing node, with their bottom plates
xc1p xn inp cap_cmim w=336.6u l=336.6u
xc1n xp inn cap_cmim w=336.6u l=336.6u
cb1p xn 0 0.85p
cb1n xp 0 0.85p

* output loads: the next integrator's input cells, the damping cell and the wires
cloadp xp 0 {cout}
cloadn xn 0 {cout}
rfarp xp sref {rfar} noisy=0
rfarn xn sref {rfar} noisy=0
icellp xp 0 {max(icell-(vcm-vsref)/rfar-(vcm-vsref)/rcell, 0)}
icelln xn 0 {max(icell-(vcm-vsref)/rfar-(vcm-vsref)/rcell, 0)}

* summing nodes: the damping cell closes the loop at dc, the input and feedback cells hold them near vsref
rdampp xn inp {rcell} noisy=0
rdampn xp inn {rcell} noisy=0
rinp1 inp sref {rcell} noisy=0
rinp2 inp sref {rcell} noisy=0
rinn1 inn sref {rcell} noisy=0
rinn2 inn sref {rcell} noisy=0
idampp inp 0 {(vcm-vsref)/rcell}
idampn inn 0 {(vcm-vsref)/rcell}

.control
set num_threads=1
set noaskquit

* levels at each end of their ranges, where the pair, its tail and the output stage are most stressed,
* and at rest; the smallest margin of all three is the figure
set pm_least = 1000
foreach level 0.3 0.45 0.8
  alterparam vsref = $level
  reset
  op
  let output_cm = (v(outp)+v(outn))/2
  let level_cm = v(cmref)
  echo "vsref $level V, vcm $&level_cm V, output cm $&output_cm V"

  * middlebrook double injection, one probe source active per run
  alter @vprobep[acmag] = 0.5
  alter @vproben[acmag] = 0.5
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @vprobec[acmag] = 0
  alter @iprobec[acmag] = 0
  ac dec 40 10 100meg
  set dm_voltage = "$curplot"
  let dm_vy = v(outp)-v(outn)
  let dm_vx = v(xp)-v(xn)
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 0.5
  alter @iproben[acmag] = 0.5
  ac dec 40 10 100meg
  set dm_current = "$curplot"
  let dm_iy = -(i(vprobep)-i(vproben))
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @vprobec[acmag] = 1
  ac dec 40 10 100meg
  set cm_voltage = "$curplot"
  let cm_vy = v(cms)
  let cm_vx = v(cmi)
  alter @vprobec[acmag] = 0
  alter @iprobec[acmag] = 1
  ac dec 40 10 100meg
  let cm_iy = -i(vprobec)

  * T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -vy/vx and Ti = -iy/(iy + iz)
  let tvdm = -{$dm_voltage}.dm_vy/{$dm_voltage}.dm_vx
  let tidm = -{$dm_current}.dm_iy/({$dm_current}.dm_iy+1)
  let tdm = (tvdm*tidm-1)/(tvdm+tidm+2)
  let tvcm = -{$cm_voltage}.cm_vy/{$cm_voltage}.cm_vx
  let ticm = -cm_iy/(cm_iy+1)
  let tcm = (tvcm*ticm-1)/(tvcm+ticm+2)
  let tdm_db = db(tdm)
  let tdm_deg = 180/pi*cph(tdm)
  let tcm_db = db(tcm)
  let tcm_deg = 180/pi*cph(tcm)

  * a failed meas keeps the old value, so preset every result to a failing one
  let fu_dm = 0
  let ph_dm = -180
  let fu_cm = 0
  let ph_cm = -180
  meas ac fu_dm when tdm_db=0 fall=1
  meas ac ph_dm find tdm_deg at=fu_dm
  meas ac fu_cm when tcm_db=0 fall=1
  meas ac ph_cm find tcm_deg at=fu_cm
  let pm_dm = 180+ph_dm
  let pm_cm = 180+ph_cm
  let fu_dm_khz = fu_dm/1k
  let fu_cm_khz = fu_cm/1k
  let gain_dm_db = tdm_db[0]
  let gain_cm_db = tcm_db[0]
  echo "  dc loop gain: $&gain_dm_db dB differential, $&gain_cm_db dB common mode"
  echo "  crossing: $&fu_dm_khz kHz differential, $&fu_cm_khz kHz common mode"
  echo "  margin: $&pm_dm deg differential, $&pm_cm deg common mode"
  if pm_dm < $pm_least
    set pm_least = "$&pm_dm"
  end
  if pm_cm < $pm_least
    set pm_least = "$&pm_cm"
  end
end

echo "pm_deg = $pm_least"
.endc

.end
