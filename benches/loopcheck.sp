* loop check: the stability bench's double injection against a plain open-loop break at a gate, for the
* tuning block's two loops, at the corner's own conditions and the trimmed code

.param amp=0 freq=2k
.include fixture.inc
.include probed.inc

* the replica loop is opened at the error amplifier's sense gate (rs against rt) and the follower's at
* the gate of its sink (fg against fx); vpa and vpr stay joined except through the stability bench's probe
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0
+ s1p s1n s1p s1n v1p v1n v1p v1n cms1 cms1 s2p s2n s2p s2n outp outn cms2 cms2 vg vsref
+ rt rs vpa vpr fx fg probed
vdd vdd 0 {vdd}

* each break: the double injection's probes (rs, fg the loaded gate side; rt, fx the driving side),
* then an inductor that is a short for the double injection and opens the break for the plain
* measurement, with the ac source's coupling capacitor on the gate and the gate's capacitance copied
* onto the driving side; the copies and couplings start at 1e-21 F, nothing
vprober rsm rt dc 0 ac 0
iprober 0 rs dc 0 ac 0
lbreakr rs rsm 1e-9
cinjr rs injr 1e-21
vinjr injr 0 dc 0 ac 0
cgater rt 0 1e-21
vprobef fgm fx dc 0 ac 0
iprobef 0 fg dc 0 ac 0
lbreakf fg fgm 1e-9
cinjf fg injf 1e-21
vinjf injf 0 dc 0 ac 0
cgatef fx 0 1e-21
* the stability bench's own break of the replica loop, for comparison
vprobep vpr vpa dc 0 ac 0
iprobep 0 vpr dc 0 ac 0

.include trim.inc

.control
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0

* the gates' capacitance at the operating point: all of the gate's charge against its own voltage
op
let cg_r = @n.xdut.xbody.xtune.xma1.nsg13_hv_nmos[cgg]
let cg_f = @n.xdut.xbody.xtune.xms.nsg13_hv_nmos[cgg]
set cg_r_text = "$&cg_r"
set cg_f_text = "$&cg_f"
echo "loopcheck: gate capacitance of xma1 $cg_r_text F, of xms $cg_f_text F"

* double injection at the two gates and at vpr, as in the stability bench
alter @vprober[acmag] = 1
ac dec 20 1 100meg
set plot_rv = $curplot
alter @vprober[acmag] = 0
alter @iprober[acmag] = 1
ac dec 20 1 100meg
set plot_ri = $curplot
alter @iprober[acmag] = 0
alter @vprobef[acmag] = 1
ac dec 20 1 100meg
set plot_fv = $curplot
alter @vprobef[acmag] = 0
alter @iprobef[acmag] = 1
ac dec 20 1 100meg
set plot_fi = $curplot
alter @iprobef[acmag] = 0
alter @vprobep[acmag] = 1
ac dec 20 1 100meg
set plot_pv = $curplot
alter @vprobep[acmag] = 0
alter @iprobep[acmag] = 1
ac dec 20 1 100meg
set plot_pi = $curplot
alter @iprobep[acmag] = 0

* plain breaks, one at a time: 1e12 H opens the loop above a few uHz and keeps its dc level, 1 F
* drives the gate, and the driving side gets the gate's capacitance in its place
alter lbreakr 1e12
alter cinjr 1
alter cgater $cg_r_text
alter @vinjr[acmag] = 1
ac dec 20 1 100meg
set plot_rp = $curplot
alter @vinjr[acmag] = 0
alter lbreakr 1e-9
alter cinjr 1e-21
alter cgater 1e-21
alter lbreakf 1e12
alter cinjf 1
alter cgatef $cg_f_text
alter @vinjf[acmag] = 1
ac dec 20 1 100meg
set plot_fp = $curplot

let tv = -{$plot_rv}.v(rt) / {$plot_rv}.v(rs)
let iy = -{$plot_ri}.i(vprober)
let ti = -iy / (iy + 1)
let loop_replica_sense = (tv * ti - 1) / (tv + ti + 2)
let loop_replica_plain = -{$plot_rp}.v(rt) / {$plot_rp}.v(rs)
let tv = -{$plot_fv}.v(fx) / {$plot_fv}.v(fg)
let iy = -{$plot_fi}.i(vprobef)
let ti = -iy / (iy + 1)
let loop_vsref_double = (tv * ti - 1) / (tv + ti + 2)
let loop_vsref_plain = -{$plot_fp}.v(fx) / {$plot_fp}.v(fg)
let tv = -{$plot_pv}.v(vpa) / {$plot_pv}.v(vpr)
let iy = -{$plot_pi}.i(vprobep)
let ti = -iy / (iy + 1)
let loop_replica_vpr = (tv * ti - 1) / (tv + ti + 2)

foreach name replica_sense replica_plain replica_vpr vsref_double vsref_plain
  let gain_db = db(loop_{$name})
  let phase_deg = 180 / pi * cph(loop_{$name})
  let crossing = 0
  let phase_at = 0
  meas ac crossing when gain_db=0 fall=1
  meas ac phase_at find phase_deg at=crossing
  let margin = 180 + phase_at
  let margin = margin - 360 * floor((margin + 180) / 360)
  let crossing_khz = crossing / 1000
  let low_db = gain_db[0]
  let low_deg = phase_deg[0]
  set figure = check_pm_{$name}_deg
  echo "$figure = $&margin"
  set figure = check_fu_{$name}_khz
  echo "$figure = $&crossing_khz"
  set figure = check_loop_{$name}_1hz_db
  echo "$figure = $&low_db"
  set figure = check_loop_{$name}_1hz_deg
  echo "$figure = $&low_deg"
end

* the largest difference between the plain and the double-injection return ratio up to 10 MHz
let top = 140
let diff_db = abs(db(loop_replica_plain) - db(loop_replica_sense))
let diff_deg = abs(180 / pi * (cph(loop_replica_plain) - cph(loop_replica_sense)))
let worst_db = vecmax(diff_db[0,top])
let worst_deg = vecmax(diff_deg[0,top])
echo "check_replica_plain_diff_db = $&worst_db"
echo "check_replica_plain_diff_deg = $&worst_deg"
let diff_db = abs(db(loop_vsref_plain) - db(loop_vsref_double))
let diff_deg = abs(180 / pi * (cph(loop_vsref_plain) - cph(loop_vsref_double)))
let worst_db = vecmax(diff_db[0,top])
let worst_deg = vecmax(diff_deg[0,top])
echo "check_vsref_plain_diff_db = $&worst_db"
echo "check_vsref_plain_diff_deg = $&worst_deg"
.endc

.end
