* pearl-trim anti-alias low-pass, fully differential mosfet-c tow-thomas biquad

.include bias.spice
.include tune.spice
.include rarray.spice
.include ota.spice
.include ota1.spice

* the filter's body, with each ota's inputs (x), outputs (y) and cmfb input (cmi) on ports of their own
* lpf joins them to the network; the stability and sensitivity benches put probes between them
.subckt lpfbody INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
+ S1P S1N X1P X1N Y1P Y1N V1P V1N CMS1 CMI1 S2P S2N X2P X2N Y2P Y2N CMS2 CMI2 VG VSREF

xbias IREF PB IB1 IB2 VDD VSS bias
xtune TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF PB VG VCM VSREF RT NSG IL1 IL2 VDD VSS tune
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

.ends lpfbody

.subckt lpf INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
xbody INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
+ S1P S1N S1P S1N V1P V1N V1P V1N CMS1 CMS1 S2P S2N S2P S2N OUTP OUTN CMS2 CMS2 VG VSREF lpfbody
.ends lpf
