* shaping current for the dac's offset and unit lines, zero above t0

* nmos of length 40 um, four 10 um fingers in series
.subckt shapern d g s b w=10u
xm1 n1 g s b sg13_hv_nmos w={w} l=10u ng=1 ad={0.34u*w} as={0.34u*w} pd={2*(w+0.34u)} ps={2*(w+0.34u)}
xm2 n2 g n1 b sg13_hv_nmos w={w} l=10u ng=1 ad={0.34u*w} as={0.34u*w} pd={2*(w+0.34u)} ps={2*(w+0.34u)}
xm3 n3 g n2 b sg13_hv_nmos w={w} l=10u ng=1 ad={0.34u*w} as={0.34u*w} pd={2*(w+0.34u)} ps={2*(w+0.34u)}
xm4 d g n3 b sg13_hv_nmos w={w} l=10u ng=1 ad={0.34u*w} as={0.34u*w} pd={2*(w+0.34u)} ps={2*(w+0.34u)}
.ends shapern

* pmos of length 40 um, four 10 um fingers in series
.subckt shaperp d g s b w=4u
xm1 n1 g s b sg13_hv_pmos w={w} l=10u ng=1 ad={0.34u*w} as={0.34u*w} pd={2*(w+0.34u)} ps={2*(w+0.34u)}
xm2 n2 g n1 b sg13_hv_pmos w={w} l=10u ng=1 ad={0.34u*w} as={0.34u*w} pd={2*(w+0.34u)} ps={2*(w+0.34u)}
xm3 n3 g n2 b sg13_hv_pmos w={w} l=10u ng=1 ad={0.34u*w} as={0.34u*w} pd={2*(w+0.34u)} ps={2*(w+0.34u)}
xm4 d g n3 b sg13_hv_pmos w={w} l=10u ng=1 ad={0.34u*w} as={0.34u*w} pd={2*(w+0.34u)} ps={2*(w+0.34u)}
.ends shaperp

* ten rppd units of 0.5/100 um in series, about 0.52 MOhm
.subckt shaperdecade a b vss
xr1 a n1 vss rppd w=0.5u l=100u
xr2 n1 n2 vss rppd w=0.5u l=100u
xr3 n2 n3 vss rppd w=0.5u l=100u
xr4 n3 n4 vss rppd w=0.5u l=100u
xr5 n4 n5 vss rppd w=0.5u l=100u
xr6 n5 n6 vss rppd w=0.5u l=100u
xr7 n6 n7 vss rppd w=0.5u l=100u
xr8 n7 n8 vss rppd w=0.5u l=100u
xr9 n8 n9 vss rppd w=0.5u l=100u
xr10 n9 b vss rppd w=0.5u l=100u
cw1 n1 vss 20f
cw2 n2 vss 20f
cw3 n3 vss 20f
cw4 n4 vss 20f
cw5 n5 vss 20f
cw6 n6 vss 20f
cw7 n7 vss 20f
cw8 n8 vss 20f
cw9 n9 vss 20f
.ends shaperdecade

* ngx and ngy are the nmos gate line on either side of its loop break, joined in shaper
.subckt shaperbody ISO ISU PB NGX NGY VDD VSS

* ptat core, q2 eight units of q1 for 54 mV of dvbe at 27 c
xq1 VSS VSS e1 pnpMPA
xq2a VSS VSS e2 pnpMPA
xq2b VSS VSS e2 pnpMPA
xq2c VSS VSS e2 pnpMPA
xq2d VSS VSS e2 pnpMPA
xq2e VSS VSS e2 pnpMPA
xq2f VSS VSS e2 pnpMPA
xq2g VSS VSS e2 pnpMPA
xq2h VSS VSS e2 pnpMPA

* r2, eight units: ip about 130 nA at 27 c, each side well above the 25 nA start-up feed
xr2a r2 r2n1 VSS rppd w=0.5u l=100u
xr2b r2n1 r2n2 VSS rppd w=0.5u l=100u
xr2c r2n2 r2n3 VSS rppd w=0.5u l=100u
xr2d r2n3 r2n4 VSS rppd w=0.5u l=100u
xr2e r2n4 r2n5 VSS rppd w=0.5u l=100u
xr2f r2n5 r2n6 VSS rppd w=0.5u l=100u
xr2g r2n6 r2n7 VSS rppd w=0.5u l=100u
xr2h r2n7 e2 VSS rppd w=0.5u l=100u

* the pair's offset moves t0 by about 3 K/mV, so each side is 30/40
* one 30 um stack each and not three 10 um stacks in parallel, whose inner nodes left newton
* without a solution from zero at -40 C
xm1 NGX NGX e1 VSS shapern w=30u
xm2 pg NGY r2 VSS shapern w=30u
* pmos mirror 4/40, long so that its offset adds little to t0
xmp1 NGX pg VDD VDD shaperp w=4u
xmp2 pg pg VDD VDD shaperp w=4u

* ctat branch, the same device as the pair so that its vgs matches m1 at t0
xm3 diff NGY r1 VSS shapern w=30u

* r1, 101 units, sets t0 at 26 C in steps of about 1.4 K
xr1a r1 r1n1 VSS shaperdecade
xr1b r1n1 r1n2 VSS shaperdecade
xr1c r1n2 r1n3 VSS shaperdecade
xr1d r1n3 r1n4 VSS shaperdecade
xr1e r1n4 r1n5 VSS shaperdecade
xr1f r1n5 r1n6 VSS shaperdecade
xr1g r1n6 r1n7 VSS shaperdecade
xr1h r1n7 r1n8 VSS shaperdecade
xr1i r1n8 r1n9 VSS shaperdecade
xr1j r1n9 r1n10 VSS shaperdecade
xr1k r1n10 VSS VSS rppd w=0.5u l=100u

* difference and clip
* the copy of ip meets ic at diff, and the diode takes the rest; above t0 diff rises and the diode is off
* 7.75 um fingers against the outputs' 8 um set alpha to 0.26 at tt
xmp4 diff pg VDD VDD shaperp w=4u
xmda diff diff VDD VDD sg13_hv_pmos w=7.75u l=10u ng=1 ad=2.635p as=2.635p pd=16.18u ps=16.18u
xmdb diff diff VDD VDD sg13_hv_pmos w=7.75u l=10u ng=1 ad=2.635p as=2.635p pd=16.18u ps=16.18u
xmdc diff diff VDD VDD sg13_hv_pmos w=7.75u l=10u ng=1 ad=2.635p as=2.635p pd=16.18u ps=16.18u
xmdd diff diff VDD VDD sg13_hv_pmos w=7.75u l=10u ng=1 ad=2.635p as=2.635p pd=16.18u ps=16.18u
xmde diff diff VDD VDD sg13_hv_pmos w=7.75u l=10u ng=1 ad=2.635p as=2.635p pd=16.18u ps=16.18u
xmdf diff diff VDD VDD sg13_hv_pmos w=7.75u l=10u ng=1 ad=2.635p as=2.635p pd=16.18u ps=16.18u

* units output, ten of the diode's six
xmua ISU diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmub ISU diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmuc ISU diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmud ISU diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmue ISU diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmuf ISU diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmug ISU diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmuh ISU diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmui ISU diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmuj ISU diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* offset output, seven of six and then nine of eight, so isu is 1.27 times iso
xmta casc diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmtb casc diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmtc casc diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmtd casc diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmte casc diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmtf casc diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmtg casc diff VDD VDD sg13_hv_pmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* cascode diode and output cascode hold the sink's drain at its diode's level, so iso does not follow pbo
xmkd casc casc sink VSS sg13_hv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmna sink sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmnb sink sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmnc sink sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmnd sink sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmne sink sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmnf sink sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmng sink sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmnh sink sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmko ISO casc tail VSS sg13_hv_nmos w=9u l=2u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
xmoa tail sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmob tail sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmoc tail sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmod tail sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmoe tail sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmof tail sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmog tail sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmoh tail sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmoi tail sink VSS VSS sg13_hv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* start-up
* three matched 1/40 pmos on pb feed about 25 nA each into ngx, pg and diff. the core then has no
* state without current, and because the same current enters both sides of the core and the
* difference node, ip and ish are those of the core without them
xsa NGX PB VDD VDD shaperp w=1u
xsb pg PB VDD VDD shaperp w=1u
xsc diff PB VDD VDD shaperp w=1u

* estimated wires
cw1 e1 VSS 20f
cw2 e2 VSS 20f
cw3 r2 VSS 20f
cw4 r2n1 VSS 20f
cw5 r2n2 VSS 20f
cw6 r2n3 VSS 20f
cw7 r2n4 VSS 20f
cw8 r2n5 VSS 20f
cw9 r2n6 VSS 20f
cw10 r2n7 VSS 20f
cw11 pg VSS 20f
cw12 r1 VSS 20f
cw13 r1n1 VSS 20f
cw14 r1n2 VSS 20f
cw15 r1n3 VSS 20f
cw16 r1n4 VSS 20f
cw17 r1n5 VSS 20f
cw18 r1n6 VSS 20f
cw19 r1n7 VSS 20f
cw20 r1n8 VSS 20f
cw21 r1n9 VSS 20f
cw22 r1n10 VSS 20f
cw23 diff VSS 20f
cw24 casc VSS 20f
cw25 sink VSS 20f
cw26 tail VSS 20f

.ends shaperbody

.subckt shaper ISO ISU PB VDD VSS
xbody ISO ISU PB ng ng VDD VSS shaperbody
cw1 ng VSS 20f
.ends shaper
