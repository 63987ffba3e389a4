* one level of hierarchy more, so the inner nets keep the names that benches/nodeset.inc seeds
.subckt probed INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
+ S1P S1N X1P X1N Y1P Y1N V1P V1N CMS1 CMI1 S2P S2N X2P X2N Y2P Y2N CMS2 CMI2 VG VSREF
+ RT RS VPA VPR FX FG
xbody INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
+ S1P S1N X1P X1N Y1P Y1N V1P V1N CMS1 CMI1 S2P S2N X2P X2N Y2P Y2N CMS2 CMI2 VG VSREF
+ RT RS VPA VPR FX FG lpfbody
.ends probed
