* ota loop gain in the first integrator

* corner
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param supply=3.3 vsref=0.45 vcm=1.3

* integrator loads
.param rcell=330k rfar=165k icell=8u ifloor=1.5u cout=10p
.param iextra={max(icell-(vcm-vsref)/rfar-(vcm-vsref)/rcell, 0)}
.param idamp={(vcm-vsref)/rcell}

.include ../../spice/ota.spice

vdd vdd 0 {supply}
vsref sref 0 {vsref}
vcmref cmref 0 {vcm}
ibias ibias 0 1u
* the ota's load mirror is 1:8, so the pull is an eighth of the output current
iload iload 0 {(icell+ifloor)/8}

xota inp inn outp outn cmref cms cmi ibias iload vdd 0 ota

* differential probe between the ota outputs (y) and the network (x)
vprobep xp outp dc 0 ac 0.5
vproben xn outn dc 0 ac 0.5 180
iprobep 0 xp dc 0 ac 0.5
iproben 0 xn dc 0 ac 0.5 180

* common-mode probe between CMS (y) and CMI (x)
vprobec cmi cms dc 0 ac 1
iprobec 0 cmi dc 0 ac 1

* integrating capacitors
xc1p xn inp cap_cmim w=336.6u l=336.6u
xc1n xp inn cap_cmim w=336.6u l=336.6u

* output loads and cell currents
cloadp xp 0 {cout}
cloadn xn 0 {cout}
rfarp xp sref {rfar} noisy=0
rfarn xn sref {rfar} noisy=0
icellp xp 0 {iextra}
icelln xn 0 {iextra}

* summing nodes
* the damping cell closes the loop at dc and the sinks hold the inputs at VSREF
rdampp xn inp {rcell} noisy=0
rdampn xp inn {rcell} noisy=0
rinp1 inp sref {rcell} noisy=0
rinp2 inp sref {rcell} noisy=0
rinn1 inn sref {rcell} noisy=0
rinn2 inn sref {rcell} noisy=0
idampp inp 0 {idamp}
idampn inn 0 {idamp}

.control
set num_threads=1
set noaskquit
option method=gear reltol=1e-4

op
let outputcm = (v(outp)+v(outn))/2
echo "output_cm_v = $&outputcm"

* middlebrook double injection, one probe source active per run
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobec[acmag] = 0
alter @iprobec[acmag] = 0
ac dec 40 10 100meg

alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
ac dec 40 10 100meg

alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobec[acmag] = 1
ac dec 40 10 100meg

alter @vprobec[acmag] = 0
alter @iprobec[acmag] = 1
ac dec 40 10 100meg

* T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -vy/vx and Ti = -iy/(iy + iz)
let tvdm = -(ac1.v(outp)-ac1.v(outn))/(ac1.v(xp)-ac1.v(xn))
let iydm = -(ac2.i(vprobep)-ac2.i(vproben))
let tidm = -iydm/(iydm+1)
let tdm = (tvdm*tidm-1)/(tvdm+tidm+2)
let tvcm = -ac3.v(cms)/ac3.v(cmi)
let iycm = -ac4.i(vprobec)
let ticm = -iycm/(iycm+1)
let tcm = (tvcm*ticm-1)/(tvcm+ticm+2)

let tdm_db = db(tdm)
let tdm_deg = 180/pi*cph(tdm)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)

* a failed meas keeps the old value, so preset every result
let fu_dm = 0
let ph_dm = -180
let fu_cm = 0
let ph_cm = -180
meas ac fu_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_deg at=fu_dm
meas ac fu_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_deg at=fu_cm
let fu_dm_khz = fu_dm/1k
let fu_cm_khz = fu_cm/1k
let pm_dm = 180+ph_dm
let pm_cm = 180+ph_cm
let gain_dm_db = tdm_db[0]
let gain_cm_db = tcm_db[0]

echo "dc_loop_dm_db = $&gain_dm_db"
echo "dc_loop_cm_db = $&gain_cm_db"
echo "fu_dm_khz = $&fu_dm_khz"
echo "pm_dm_deg = $&pm_dm"
echo "fu_cm_khz = $&fu_cm_khz"
echo "pm_cm_deg = $&pm_cm"
wrdata loop_gain.txt tdm_db tdm_deg tcm_db tcm_deg
.endc

.end
