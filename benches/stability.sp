* stability: differential and common-mode loops of both otas and the tuning block's two loops, each broken
* in place in the filter's body

.param amp=0 freq=2k
.include fixture.inc
.include probed.inc

xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0
+ s1p s1n s1p s1n y1p y1n v1p v1n cms1 cmi1 s2p s2n s2p s2n y2p y2n cms2 cmi2 vg vsref
+ rt rt vpa vpr fx fg probed
vdd vdd 0 {vdd}

* differential probes between each ota's outputs (y) and the network (x)
vprobe1p v1p y1p dc 0 ac 0
vprobe1n v1n y1n dc 0 ac 0 180
iprobe1p 0 v1p dc 0 ac 0
iprobe1n 0 v1n dc 0 ac 0 180
vprobe2p outp y2p dc 0 ac 0
vprobe2n outn y2n dc 0 ac 0 180
iprobe2p 0 outp dc 0 ac 0
iprobe2n 0 outn dc 0 ac 0 180

* common-mode probes between the sense tap (y) and the cmfb input (x), whose gate load stays on x
vprobe1c cmi1 cms1 dc 0 ac 0
iprobe1c 0 cmi1 dc 0 ac 0
vprobe2c cmi2 cms2 dc 0 ac 0
iprobe2c 0 cmi2 dc 0 ac 0

* replica regulation loop, broken between vpa (the error amplifier's output, its mirror and pair drains,
* the driving side) and vpr (the gate line of mr, mk and mq with the compensation, the loaded side). Every
* return path of the regulation passes there: through mr, rt and the sense gate, and also into the
* amplifier's other input through vcm, which the stack moves with vsref (the replica current) and which
* the load pulls move through the otas and vg. A break at the sense gate (rs against rt) leaves that
* second path closed behind it, and its return ratio there is at -180 deg at 1 Hz at ff, 85 C, so it
* is no margin of the whole loop; the loop check bench uses it to check the method against a plain
* break at that gate. Both sides of the vpr break are high impedance, which the double injection below
* takes into account
vprobep vpr vpa dc 0 ac 0
iprobep 0 vpr dc 0 ac 0
* summing-level follower's loop, broken between fx (mf's and mb's drains with cf and the Miller
* capacitor to vsref, the driving side) and fg (the gate of the sink ms, the loaded side): every return
* path of the follower passes through ms's gate, which draws no dc current, and both sides keep their loads
vprobef fg fx dc 0 ac 0
iprobef 0 fg dc 0 ac 0

.include trim.inc

.control
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0

* middlebrook double injection, one probe pair active per run
alter @vprobe1p[acmag] = 0.5
alter @vprobe1n[acmag] = 0.5
ac dec 20 100 100meg
alter @vprobe1p[acmag] = 0
alter @vprobe1n[acmag] = 0
alter @iprobe1p[acmag] = 0.5
alter @iprobe1n[acmag] = 0.5
ac dec 20 100 100meg
alter @iprobe1p[acmag] = 0
alter @iprobe1n[acmag] = 0

alter @vprobe1c[acmag] = 1
ac dec 20 100 100meg
alter @vprobe1c[acmag] = 0
alter @iprobe1c[acmag] = 1
ac dec 20 100 100meg
alter @iprobe1c[acmag] = 0

alter @vprobe2p[acmag] = 0.5
alter @vprobe2n[acmag] = 0.5
ac dec 20 100 100meg
alter @vprobe2p[acmag] = 0
alter @vprobe2n[acmag] = 0
alter @iprobe2p[acmag] = 0.5
alter @iprobe2n[acmag] = 0.5
ac dec 20 100 100meg
alter @iprobe2p[acmag] = 0
alter @iprobe2n[acmag] = 0

alter @vprobe2c[acmag] = 1
ac dec 20 100 100meg
alter @vprobe2c[acmag] = 0
alter @iprobe2c[acmag] = 1
ac dec 20 100 100meg

* t = (tv ti - 1) / (tv + ti + 2), with tv = -vy/vx and ti = -iy/ix
let tv = -(ac1.v(y1p) - ac1.v(y1n)) / (ac1.v(v1p) - ac1.v(v1n))
let iy = -(ac2.i(vprobe1p) - ac2.i(vprobe1n))
let ti = -iy / (iy + 1)
let loop_dm_int1 = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac3.v(cms1) / ac3.v(cmi1)
let iy = -ac4.i(vprobe1c)
let ti = -iy / (iy + 1)
let loop_cm_int1 = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac5.v(y2p) - ac5.v(y2n)) / (ac5.v(outp) - ac5.v(outn))
let iy = -(ac6.i(vprobe2p) - ac6.i(vprobe2n))
let ti = -iy / (iy + 1)
let loop_dm_int2 = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac7.v(cms2) / ac7.v(cmi2)
let iy = -ac8.i(vprobe2c)
let ti = -iy / (iy + 1)
let loop_cm_int2 = (tv * ti - 1) / (tv + ti + 2)
.endc

.include margin.inc

* the tuning block's loops at the corner's own temperature and then at each end of the range that it is
* not at, on the corner's own supply and passives, with the code held; the other loops stay closed
.control
* the last ota probe is still on
alter @iprobe2c[acmag] = 0
* every analysis makes a new plot, so the corner's temperature is carried as a string
op
let own_temp = v(dietemp)
set own_text = "$&own_temp"
set temps = ( $own_text -40 85 )
set first = 1
foreach loop_temp $temps
  let run_it = 1
  if $first = 0
    if abs($loop_temp - $own_text) < 0.5
      let run_it = 0
    end
  end
  set first = 0
  if run_it > 0
    * a reset brings in the seeds of the other temperature, and the ota probes go back to zero with it
    if abs($loop_temp - $own_text) > 0.5
      alterparam nodeset_temp = $loop_temp
      reset
    end
    option temp=$loop_temp
    echo "tuning loops at $loop_temp C"
    alter @vprobep[acmag] = 1
    ac dec 20 1 100meg
    set plot_rv = $curplot
    alter @vprobep[acmag] = 0
    alter @iprobep[acmag] = 1
    ac dec 20 1 100meg
    set plot_ri = $curplot
    alter @iprobep[acmag] = 0
    alter @vprobef[acmag] = 1
    ac dec 20 1 100meg
    set plot_fv = $curplot
    alter @vprobef[acmag] = 0
    alter @iprobef[acmag] = 1
    ac dec 20 1 100meg
    alter @iprobef[acmag] = 0
    * the same return ratio as the ota loops', from tv = -vy/vx and ti = -iy/ix
    let tv = -{$plot_rv}.v(vpa) / {$plot_rv}.v(vpr)
    let iy = -{$plot_ri}.i(vprobep)
    let ti = -iy / (iy + 1)
    let loop_replica = (tv * ti - 1) / (tv + ti + 2)
    let tv = -{$plot_fv}.v(fx) / {$plot_fv}.v(fg)
    let iy = -i(vprobef)
    let ti = -iy / (iy + 1)
    let loop_vsref = (tv * ti - 1) / (tv + ti + 2)
    foreach name replica vsref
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
      * a margin means something only for a return ratio that is positive at low frequency
      let low_deg = phase_deg[0]
      if abs(low_deg) < 45
        set figure = pm_{$name}_deg
        echo "$figure = $&margin"
      else
        echo "stability: the $name loop's return ratio is at $&low_deg deg at 1 Hz, no margin"
      end
      set figure = fu_{$name}_khz
      echo "$figure = $&crossing_khz"
      set figure = loop_{$name}_1hz_db
      echo "$figure = $&low_db"
    end
  end
end
.endc

.end
