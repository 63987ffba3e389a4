* pearl-trim anti-alias low-pass, fully differential mosfet-c tow-thomas biquad

.include bias.spice
.include tune.spice
.include rarray.spice
.include ota.spice
.include ota1.spice
.include shaper.spice

* the filter's body, with each ota's inputs (x), outputs (y) and cmfb input (cmi) on ports of their own
* lpf joins them to the network; the stability and sensitivity benches put probes between them
* the tuning block's loops are opened the same way: VPA (the error amplifier's output) against VPR (the
* gate line of the replica mirrors), RT (the replica cell and mr's drain) against RS (the error
* amplifier's sense gate), and FX (the follower's folding node) against FG (the gate of its sink ms)
.subckt lpfbody INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
+ S1P S1N X1P X1N Y1P Y1N V1P V1N CMS1 CMI1 S2P S2N X2P X2N Y2P Y2N CMS2 CMI2 VG VSREF
+ RT RS VPA VPR FX FG

xbias IREF PB IB1 IB2 VDD VSS bias
xtune TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF PB PBO PBU VG VCM VSREF FX FG RT RS VPA VPR NSG IL1 IL2 VDD VSS tune
xshape PBO PBU PB VDD VSS shaper
xcore INP INN S1P S1N V1P V1N S2P S2N OUTP OUTN VG VCM VSREF RT NSG VDD VSS rarray

* first integrator, lossy through rq
xota1 X1P X1N Y1P Y1N VCM CMS1 CMI1 IB1 IL1 VDD VSS ota1
* 170 pF, top plate on the summing node
xc1p S1P V1N cap_cmim w=336.6u l=336.6u
xc1n S1N V1P cap_cmim w=336.6u l=336.6u

* second integrator, lossless
xota2 X2P X2N Y2P Y2N VCM CMS2 CMI2 IB2 IL2 VDD VSS ota
* 340 pF gives q = 0.707 with equal cells
xc2p S2P OUTN cap_cmim w=476.1u l=476.1u
xc2n S2N OUTP cap_cmim w=476.1u l=476.1u

* the drawn core's isolated p-wells against their buried layers and n-well rings at vdd, sized as drawn
* magic extracts no well junction, so they are added here
xwell1 S2P VDD dpwdnw w=30.74u l=141.04u
xwell2 S1P VDD dpwdnw w=56.34u l=141.04u
xwell3 VCM VDD dpwdnw w=30.74u l=141.04u
xwell4 VSREF VDD dpwdnw w=65.34u l=141.04u
xwell5 S1N VDD dpwdnw w=56.34u l=141.04u
xwell6 S2N VDD dpwdnw w=30.74u l=141.04u

* bottom plates on metal5, 7.1 aF/um2 and 27.5 aF/um to substrate, which the kit's cap_cmim leaves out
cb1p V1N VSS 0.85p
cb1n V1P VSS 0.85p
cb2p OUTN VSS 1.67p
cb2n OUTP VSS 1.67p

* estimated wires between blocks, 500 um of metal2 at 0.1 fF/um each
cw1 INP VSS 50f
cw2 INN VSS 50f
cw3 S1P VSS 50f
cw4 S1N VSS 50f
cw5 V1P VSS 50f
cw6 V1N VSS 50f
cw7 S2P VSS 50f
cw8 S2N VSS 50f
cw9 OUTP VSS 50f
cw10 OUTN VSS 50f
cw11 VG VSS 50f
cw12 VCM VSS 50f
cw13 VSREF VSS 50f
cw14 RT VSS 50f
cw15 NSG VSS 50f
cw16 IL1 VSS 50f
cw17 IL2 VSS 50f
cw18 IB1 VSS 50f
cw19 IB2 VSS 50f
cw20 PB VSS 50f
cw21 IREF VSS 50f
cw24 PBO VSS 50f
cw25 PBU VSS 50f

* the otas' common-mode sense taps, 200 um each
cw22 CMS1 VSS 20f
cw23 CMS2 VSS 20f

.ends lpfbody

.subckt lpf INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
xbody INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
+ S1P S1N S1P S1N V1P V1N V1P V1N CMS1 CMS1 S2P S2N S2P S2N OUTP OUTN CMS2 CMS2 VG VSREF
+ RT RT VPR VPR FX FX lpfbody
.ends lpf
