* pearl-trim anti-alias low-pass, fully differential mosfet-c tow-thomas biquad

.include bias.spice
.include tune.spice
.include rarray.spice
.include ota.spice

.subckt lpf INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

xbias IREF PB IB1 IB2 VDD VSS bias
xtune TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF PB VG VCM VSREF RT NSG IL1 IL2 VDD VSS tune
xcore INP INN S1P S1N V1P V1N S2P S2N OUTP OUTN VG VCM VSREF RT NSG VDD VSS rarray

* first integrator, lossy through rq
xota1 S1P S1N V1P V1N VCM CMS1 CMS1 IB1 IL1 VDD VSS ota
* 170 pF, top plate on the summing node
xc1p S1P V1N cap_cmim w=336.6u l=336.6u
xc1n S1N V1P cap_cmim w=336.6u l=336.6u

* second integrator, lossless
xota2 S2P S2N OUTP OUTN VCM CMS2 CMS2 IB2 IL2 VDD VSS ota
* 340 pF gives q = 0.707 with equal cells
xc2p S2P OUTN cap_cmim w=476.1u l=476.1u
xc2n S2N OUTP cap_cmim w=476.1u l=476.1u

.ends lpf
