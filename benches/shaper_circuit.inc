* 10/40 feeder from the reference diode's line and a 10/40 pmos diode, four 10/10 fingers each
.subckt quarterline pb nb vdd
xmf1 f1 nb 0 0 sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmf2 f2 nb f1 0 sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmf3 f3 nb f2 0 sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmf4 pb nb f3 0 sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmd1 d1 pb vdd vdd sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmd2 d2 pb d1 vdd sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmd3 d3 pb d2 vdd sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmd4 pb pb d3 vdd sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
.ends quarterline

* the unshaped pb line of the bias block, 1 uA in a 10/10 diode
.subckt fullline pb nb vdd
xmf pb nb 0 0 sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmd pb pb vdd vdd sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
.ends fullline

* the dac's offset device and one unit, as in the tuning block
.subckt dacoffset d pb vdd
xmi0 d pb vdd vdd sg13_hv_pmos w=13.6u l=10u ng=2 as=4.624p ad=2.584p ps=28.56u pd=14.36u
.ends dacoffset
.subckt dacunitcopy d pb vdd
xm1 n1 pb vdd vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2 n2 pb n1 vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3 d pb n2 vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends dacunitcopy

vdd vdd 0 dc {vdd}
iref 0 nb dc 1u
rref 0 nb 100meg
xmref nb nb 0 0 sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* the dac outputs sit at a typical vg, 0.5 V under vdd
bvg vg 0 v=max(v(vdd)-0.5, 0)

* offset line, units line, an unshaped quarter line and the pb line
xoffset pbo nb vdd quarterline
xunits pbu nb vdd quarterline
xplain pbp nb vdd quarterline
xfull pb nb vdd fullline
xi0 io pbo vdd dacoffset
xu0 iu pbu vdd dacunitcopy
xi0p iop pbp vdd dacoffset
xu0p iup pbp vdd dacunitcopy
vio io vg 0
viu iu vg 0
viop iop vg 0
viup iup vg 0
cwo pbo 0 20f
cwu pbu 0 20f
cwb pb 0 20f

* the block on its own supply probe, its outputs into the lines through current probes
vblock vblock vdd 0
xdut iso isu pb vblock 0 shaper
viso pbo iso 0
visu isu pbu 0

* a second copy with its nmos gate line broken between the core's diode (ngx) and the gates it drives (ngy)
xloop isol isul pb ngy ngx vdd 0 shaperbody
vprobe ngx ngy dc 0 ac 0
iprobe 0 ngx dc 0 ac 0
cwl ngx 0 20f
vlo isol 0 dc {vdd-0.75}
vlu isul 0 dc {vdd-0.75}
