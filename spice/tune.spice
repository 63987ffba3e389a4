* tuning generator: trim dac, summing-level follower, replica-cell regulation and mirrors

* dac unit: three 1/10 pmos in series, about 1/30 of the 1 uA reference
.subckt dacunit d pb vdd
xm1 n1 pb vdd vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2 n2 pb n1 vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3 d pb n2 vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends dacunit

* trim bit: inverter and pmos switch that passes the bit's units to vg
.subckt dacswitch t d vg vdd vss
* small inverter, the bit is static
xmp tb t vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn tb t vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* fully on at vgs of about 2.6 V, so its drop at the 0.53 uA of bit 4 is a few mV
xms vg tb d vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends dacswitch

* loop ports, joined in pairs by the top (lpf) and opened there by the stability and loop-check benches:
* FX, the follower's folding node, and FG, the gate of its sink ms; RT, the replica node, and RS, the
* error amplifier's sense gate; VPA, the error amplifier's output, and VPR, the gate line of mr, mk and mq
.subckt tune TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NB PB VG VCM VSREF FX FG RT RS VPA VPR NSG IL1 IL2 VDD VSS

* dac offset current, 1.36 times the reference, for the longer cells
xmi0 VG PB VDD VDD sg13_hv_pmos w=13.6u l=10u ng=2 ad=2.31p as=4.62p pd=14.53u ps=29.06u

* bit 0
xu0a d0 PB VDD dacunit
xs0 TRIM0 d0 VG VDD VSS dacswitch

* bit 1
xu1a d1 PB VDD dacunit
xu1b d1 PB VDD dacunit
xs1 TRIM1 d1 VG VDD VSS dacswitch

* bit 2
xu2a d2 PB VDD dacunit
xu2b d2 PB VDD dacunit
xu2c d2 PB VDD dacunit
xu2d d2 PB VDD dacunit
xs2 TRIM2 d2 VG VDD VSS dacswitch

* bit 3
xu3a d3 PB VDD dacunit
xu3b d3 PB VDD dacunit
xu3c d3 PB VDD dacunit
xu3d d3 PB VDD dacunit
xu3e d3 PB VDD dacunit
xu3f d3 PB VDD dacunit
xu3g d3 PB VDD dacunit
xu3h d3 PB VDD dacunit
xs3 TRIM3 d3 VG VDD VSS dacswitch

* bit 4
xu4a d4 PB VDD dacunit
xu4b d4 PB VDD dacunit
xu4c d4 PB VDD dacunit
xu4d d4 PB VDD dacunit
xu4e d4 PB VDD dacunit
xu4f d4 PB VDD dacunit
xu4g d4 PB VDD dacunit
xu4h d4 PB VDD dacunit
xu4i d4 PB VDD dacunit
xu4j d4 PB VDD dacunit
xu4k d4 PB VDD dacunit
xu4l d4 PB VDD dacunit
xu4m d4 PB VDD dacunit
xu4n d4 PB VDD dacunit
xu4o d4 PB VDD dacunit
xu4p d4 PB VDD dacunit
xs4 TRIM4 d4 VG VDD VSS dacswitch

* summing level: rhigh divider at 5/14 of vdd
* fourteen equal 200-square segments, so only their ratio sets va, and 3.8 MOhm draws 0.87 uA at 3.3 V
xra1 VDD ra1 VSS rhigh w=0.5u l=100u
xra2 ra1 ra2 VSS rhigh w=0.5u l=100u
xra3 ra2 ra3 VSS rhigh w=0.5u l=100u
xra4 ra3 ra4 VSS rhigh w=0.5u l=100u
xra5 ra4 ra5 VSS rhigh w=0.5u l=100u
xra6 ra5 ra6 VSS rhigh w=0.5u l=100u
xra7 ra6 ra7 VSS rhigh w=0.5u l=100u
xra8 ra7 ra8 VSS rhigh w=0.5u l=100u
xra9 ra8 va VSS rhigh w=0.5u l=100u
xrb1 va rb1 VSS rhigh w=0.5u l=100u
xrb2 rb1 rb2 VSS rhigh w=0.5u l=100u
xrb3 rb2 rb3 VSS rhigh w=0.5u l=100u
xrb4 rb3 rb4 VSS rhigh w=0.5u l=100u
xrb5 rb4 VSS VSS rhigh w=0.5u l=100u
* 0.6 pF with the tap's 0.87 MOhm puts a pole near 300 kHz
xca va VSS cap_cmim w=20u l=20u

* flipped voltage follower: mf holds its current, ms sinks the stack and replica currents
* l = 10u like the cells, so vsref falls where their vt rises
xmf FX va VSREF VSS sg13_hv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* half the pb line, 0.5 uA
xmb FX PB VDD VDD sg13_hv_pmos w=5u l=10u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* wide and short, it sinks the dac and replica currents, about 4 uA, at a low gate level
xms VSREF FG VSS VSS sg13_hv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 2.4 pF on vsref and 0.15 pF on fx
xcs VSREF VSS cap_cmim w=40u l=40u
xcf FX VSS cap_cmim w=10u l=10u
* the loop (53 to 90 dB at 1 Hz) has two poles of its own at a few kHz, fx's (about 100 MOhm) and
* vsref's, and it crossed at 1.3 to 2.1 MHz with 1.6 to 3.3 deg of margin, 51 deg at ff, 85 C (review
* item E2, stability bench)
* 3 pF from fx to vsref (Miller across ms) makes fx's pole the dominant one; above mf's zero at
* gm/Cc (about 0.3 MHz) fx follows vsref, ms acts as a diode on vsref and the loop falls on one pole,
* gm(ms)/C(vsref), to its crossing at 0.6 to 0.95 MHz with 70 deg or more at every corner and both
* temperature ends; 2 pF left 63 deg at sf, 85 C; no current, 44.7 um square (2000 um2)
* top plate on fx, the high-impedance side; the bottom plate's 19 fF to the substrate sits on vsref
xcfm FX VSREF cap_cmim w=44.7u l=44.7u
cbfm VSREF VSS 19f

* replica regulation: error amplifier holds rt at vcm through mr
* 4/4 pair at 0.25 uA each, well above minimum area because its offset moves the replica current
xma1 ad RS at VSS sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xma2 VPA VCM at VSS sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* long mirror load for output resistance
xml1 ad ad VDD VDD sg13_hv_pmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml2 VPA ad VDD VDD sg13_hv_pmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* half the reference, 0.5 uA tail
xmat at NB VSS VSS sg13_hv_nmos w=5u l=10u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* compensation: a Miller capacitor with a nulling resistor from the gate line vpr to rt, across mr
* the 1.35 pF from vpr to vdd left 9 to 17 deg (70 to 75 dB, crossing at 0.6 to 1.0 MHz, review item
* E2): rt's 0.66 MOhm puts its pole inside the crossing. Across mr (gain gm R of about 8) Cc makes the
* amplifier's output the dominant pole and splits rt's pole away, and the crossing falls to 0.2 to
* 0.35 MHz. A lower gm or a larger cap to vdd would need about four times the capacitance for the
* same crossing (a 5.4 pF xcr with a quarter of the tail current left 50 deg at ss, -40 C), and the
* cap to vdd goes: it only loads vpr and holds rt's split pole down (56 deg kept, 64 deg without,
* least over the corners with 100 kOhm); no current
* 2 pF (36.5 um square): 1 pF left 53 deg at ss, -40 C, 3 pF buys 3 deg more
xcc VPR ncz cap_cmim w=36.5u l=36.5u
* rz above 1/gm(mr) (about 65 kOhm at ss, -40 C) turns Cc's right-half-plane zero into a left-half-plane
* one near 0.7 MHz: 100 kOhm left 64 deg, 150 kOhm 72 deg and 220 kOhm 83 deg (least over the corners
* and both temperature ends), the larger values with a plateau a few dB under 0 dB above the crossing
* 180 kOhm of rppd (255 Ohm/sq, within 10 percent over corners and temperature, where rhigh spans a
* factor of two), 708 squares folded; 73 deg or more and a gain margin of about 23 dB
xrz ncz RT VSS rppd w=0.5u l=354u
* bottom plate of xcc
cbcc ncz VSS 14f

* mr feeds the replica cell; its copies carry one replica current each
xmr RT VPR VDD VDD sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* equal to mr, so the sink master gets one replica current
xmk NSG VPR VDD VDD sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* a quarter of mr for the load pulls
xmq nd VPR VDD VDD sg13_hv_pmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* ota load pulls, a quarter of the replica current per unit
* through the ota's 1:8 mirror one unit gives each output one cell's current
xmnd nd nd VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xml1a IL1 nd VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xml1b IL1 nd VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xml2a IL2 nd VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* second-stage floors, 0.2 uA each from the reference
xmf1 IL1 NB VSS VSS sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmf2 IL2 NB VSS VSS sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* estimated wires inside the block, 200 um at 0.1 fF/um each
cw1 d0 VSS 20f
cw2 d1 VSS 20f
cw3 d2 VSS 20f
cw4 d3 VSS 20f
cw5 d4 VSS 20f
cw6 ra1 VSS 20f
cw7 ra2 VSS 20f
cw8 ra3 VSS 20f
cw9 ra4 VSS 20f
cw10 ra5 VSS 20f
cw11 ra6 VSS 20f
cw12 ra7 VSS 20f
cw13 ra8 VSS 20f
cw14 va VSS 20f
cw15 rb1 VSS 20f
cw16 rb2 VSS 20f
cw17 rb3 VSS 20f
cw18 rb4 VSS 20f
cw19 FX VSS 20f
cw20 ad VSS 20f
cw21 at VSS 20f
cw22 VPR VSS 20f
cw23 nd VSS 20f
cw24 ncz VSS 20f

.ends tune
