* tuning generator: trim dac, summing-level follower, replica-cell regulation and mirrors

* dac unit: three 1/10 pmos in series, 0.133 times the pbu line, about 36.7 nA in place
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

* loop ports in pairs (fx and fg, rt and rs, vpa and vpr), joined by the top and opened by the stability bench
.subckt tune TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NB PB PBO PBU VG VCM VSREF FX FG RT RS VPA VPR NSG IL1 IL2 VDD VSS

* dac reference lines at a quarter of the reference each, so the shaping current can lift one and lower the other
* 10/40 feeders and diodes keep the old 10/10 line's width, so each line is the old one divided by four
* pbo sets the offset device, and the shaper's iso adds to its diode current
xfo1 fo1 NB VSS VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xfo2 fo2 NB fo1 VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xfo3 fo3 NB fo2 VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xfo4 PBO NB fo3 VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdo1 do1 PBO VDD VDD sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdo2 do2 PBO do1 VDD sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdo3 do3 PBO do2 VDD sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdo4 PBO PBO do3 VDD sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* pbu sets the units, and the shaper's isu takes over part of its diode current
xfu1 fu1 NB VSS VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xfu2 fu2 NB fu1 VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xfu3 fu3 NB fu2 VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xfu4 PBU NB fu3 VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdu1 du1 PBU VDD VDD sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdu2 du2 PBU du1 VDD sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdu3 du3 PBU du2 VDD sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdu4 PBU PBU du3 VDD sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* dac offset current, 5.44 times the pbo line, 1.36 uA, for the longer cells
xmi0 VG PBO VDD VDD sg13_hv_pmos w=13.6u l=10u ng=2 as=4.624p ad=2.584p ps=28.56u pd=14.36u

* bit 0
xu0a d0 PBU VDD dacunit
xs0 TRIM0 d0 VG VDD VSS dacswitch

* bit 1
xu1a d1 PBU VDD dacunit
xu1b d1 PBU VDD dacunit
xs1 TRIM1 d1 VG VDD VSS dacswitch

* bit 2
xu2a d2 PBU VDD dacunit
xu2b d2 PBU VDD dacunit
xu2c d2 PBU VDD dacunit
xu2d d2 PBU VDD dacunit
xs2 TRIM2 d2 VG VDD VSS dacswitch

* bit 3
xu3a d3 PBU VDD dacunit
xu3b d3 PBU VDD dacunit
xu3c d3 PBU VDD dacunit
xu3d d3 PBU VDD dacunit
xu3e d3 PBU VDD dacunit
xu3f d3 PBU VDD dacunit
xu3g d3 PBU VDD dacunit
xu3h d3 PBU VDD dacunit
xs3 TRIM3 d3 VG VDD VSS dacswitch

* bit 4
xu4a d4 PBU VDD dacunit
xu4b d4 PBU VDD dacunit
xu4c d4 PBU VDD dacunit
xu4d d4 PBU VDD dacunit
xu4e d4 PBU VDD dacunit
xu4f d4 PBU VDD dacunit
xu4g d4 PBU VDD dacunit
xu4h d4 PBU VDD dacunit
xu4i d4 PBU VDD dacunit
xu4j d4 PBU VDD dacunit
xu4k d4 PBU VDD dacunit
xu4l d4 PBU VDD dacunit
xu4m d4 PBU VDD dacunit
xu4n d4 PBU VDD dacunit
xu4o d4 PBU VDD dacunit
xu4p d4 PBU VDD dacunit
xs4 TRIM4 d4 VG VDD VSS dacswitch

* summing level: rhigh divider at 5/14 of vdd
* fourteen equal 600-square segments, so only their ratio sets va, and 11.4 MOhm draws 0.29 uA at 3.3 V
* 600 squares a segment rather than 200 save 0.5 uA of supply current
xra1 VDD ra1 VSS rhigh w=0.5u l=300u
xra2 ra1 ra2 VSS rhigh w=0.5u l=300u
xra3 ra2 ra3 VSS rhigh w=0.5u l=300u
xra4 ra3 ra4 VSS rhigh w=0.5u l=300u
xra5 ra4 ra5 VSS rhigh w=0.5u l=300u
xra6 ra5 ra6 VSS rhigh w=0.5u l=300u
xra7 ra6 ra7 VSS rhigh w=0.5u l=300u
xra8 ra7 ra8 VSS rhigh w=0.5u l=300u
xra9 ra8 va VSS rhigh w=0.5u l=300u
xrb1 va rb1 VSS rhigh w=0.5u l=300u
xrb2 rb1 rb2 VSS rhigh w=0.5u l=300u
xrb3 rb2 rb3 VSS rhigh w=0.5u l=300u
xrb4 rb3 rb4 VSS rhigh w=0.5u l=300u
xrb5 rb4 VSS VSS rhigh w=0.5u l=300u
* 0.6 pF with the tap's 2.6 MOhm puts a pole near 100 kHz
xca va VSS cap_cmim w=20u l=20u

* flipped voltage follower: mf holds its current, ms sinks the stack and replica currents
* l = 10u like the cells, so vsref falls where their vt rises
xmf FX va VSREF VSS sg13_hv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* half the pb line, 0.5 uA, which the shaping never reaches
xmb FX PB VDD VDD sg13_hv_pmos w=5u l=10u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* wide and short, it sinks the dac and replica currents, about 4 uA, at a low gate level
xms VSREF FG VSS VSS sg13_hv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 2.4 pF on vsref and 0.15 pF on fx
xcs VSREF VSS cap_cmim w=40u l=40u
xcf FX VSS cap_cmim w=10u l=10u
* miller across ms makes fx the dominant pole, so the loop crosses on vsref's single pole
* 3 pF keeps 70 deg at every corner and both temperature ends, where 2 pF left 63 deg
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
* miller compensation across mr: the amplifier's output becomes the dominant pole and rt's pole
* (0.66 MOhm) splits away; a capacitor to vdd instead would need about four times the area
* 2 pF: 1 pF left 53 deg at ss, -40 C
xcc VPR ncz cap_cmim w=36.5u l=36.5u
* nulling resistor above 1/gm of mr (about 65 kOhm) puts cc's zero in the left half plane near 0.7 MHz
* 180 kOhm of rppd, whose spread is within 10 percent; 220 kOhm left the gain flat just under 0 dB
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
