* two-stage miller ota with resistive-sense cmfb, for the first integrator, with a larger input pair
.subckt ota1 INP INN OUTP OUTN VCM CMS CMI IBIAS ILOAD VDD VSS
* as, ad, ps and pd are the drawn junctions, a column shared by two devices split evenly

* bias mirrors
* four 2u/10u fingers at 0.25 uA each set the unit for the tail and cmfb mirrors
xmpb IBIAS IBIAS VDD VDD sg13_hv_pmos w=8u l=10u ng=4 as=1.52p ad=1.52p ps=9.52u pd=9.52u
* sixteen units give the 4 uA tail: more gm in the pair against OTA1's noise, 28 percent of the
* filter's noise power at ss, 85 C with the 3 uA tail, most of it thermal
xmpt tail IBIAS VDD VDD sg13_hv_pmos w=32u l=10u ng=16 as=7.28p ad=6.08p ps=47.28u pd=38.08u
* 4/3 of a unit gives the 0.33 uA cmfb tail, so each cmfb diode keeps 1/12 of a load's current at the 4 uA tail
xmpc ctail IBIAS VDD VDD sg13_hv_pmos w=2.67u l=10u ng=1 as=0.91p ad=0.91p ps=6.02u pd=6.02u

* input pair
* 12800 um2 each against flicker noise and offset, which reach the output about 22 times larger at sf
* w/l near 500 keeps 2 uA in weak inversion
* the body on VDD lifts the tail node, which keeps the pair saturated at VSREF = 0.3 V
xmp1 firstp INP tail VDD sg13_hv_pmos w=2560u l=5u ng=256 as=498.4p ad=486.4p ps=2739.7u pd=2657.3u
xmp2 firstn INN tail VDD sg13_hv_pmos w=2560u l=5u ng=256 as=498.4p ad=486.4p ps=2739.7u pd=2657.3u

* first-stage loads
* four in series make a 10u/40u device, gm/id near 5 and 400 um2, which keeps their flicker noise below the pair's
xmn3a firstp cmfb load3a VSS sg13_hv_nmos w=10u l=10u ng=12 as=1.9p ad=2.15p ps=14.58u pd=16.85u
xmn3b load3a cmfb load3b VSS sg13_hv_nmos w=10u l=10u ng=12 as=1.9p ad=2.15p ps=14.58u pd=16.85u
xmn3c load3b cmfb load3c VSS sg13_hv_nmos w=10u l=10u ng=12 as=1.9p ad=2.15p ps=14.58u pd=16.85u
xmn3d load3c cmfb VSS VSS sg13_hv_nmos w=10u l=10u ng=12 as=1.9p ad=2.15p ps=14.58u pd=16.85u
xmn4a firstn cmfb load4a VSS sg13_hv_nmos w=10u l=10u ng=12 as=1.9p ad=2.15p ps=14.58u pd=16.85u
xmn4b load4a cmfb load4b VSS sg13_hv_nmos w=10u l=10u ng=12 as=1.9p ad=2.15p ps=14.58u pd=16.85u
xmn4c load4b cmfb load4c VSS sg13_hv_nmos w=10u l=10u ng=12 as=1.9p ad=2.15p ps=14.58u pd=16.85u
xmn4d load4c cmfb VSS VSS sg13_hv_nmos w=10u l=10u ng=12 as=1.9p ad=2.15p ps=14.58u pd=16.85u

* cmfb error amplifier
* two 0.5/10 in series halve the pair's w/l, which keeps the common-mode loop gain low, clear of the diode pole
xmc1a cmfb CMI cmid1 ctail sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc1b cmid1 CMI ctail ctail sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc2a cmref VCM cmid2 ctail sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc2b cmid2 VCM ctail ctail sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one finger of a load stack, so the loads carry twelve times the diode current
xmd1a cmfb cmfb diode1a VSS sg13_hv_nmos w=0.833u l=10u ng=1 as=0.16p ad=0.28p ps=1.22u pd=2.35u
xmd1b diode1a cmfb diode1b VSS sg13_hv_nmos w=0.833u l=10u ng=1 as=0.28p ad=0.16p ps=2.35u pd=1.22u
xmd1c diode1b cmfb diode1c VSS sg13_hv_nmos w=0.833u l=10u ng=1 as=0.16p ad=0.28p ps=1.22u pd=2.35u
xmd1d diode1c cmfb VSS VSS sg13_hv_nmos w=0.833u l=10u ng=1 as=0.28p ad=0.16p ps=2.35u pd=1.22u
xmd2a cmref cmref diode2a VSS sg13_hv_nmos w=0.833u l=10u ng=1 as=0.16p ad=0.28p ps=1.22u pd=2.35u
xmd2b diode2a cmref diode2b VSS sg13_hv_nmos w=0.833u l=10u ng=1 as=0.28p ad=0.16p ps=2.35u pd=1.22u
xmd2c diode2b cmref diode2c VSS sg13_hv_nmos w=0.833u l=10u ng=1 as=0.16p ad=0.28p ps=1.22u pd=2.35u
xmd2d diode2c cmref VSS VSS sg13_hv_nmos w=0.833u l=10u ng=1 as=0.28p ad=0.16p ps=2.35u pd=1.22u

* output stage
* weak inversion at the 1.5 uA floor for the most gm into the load capacitance
xmn5 OUTP firstp VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=1.9p ad=1.9p ps=10.76u pd=10.76u
xmn6 OUTN firstn VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=1.9p ad=3.4p ps=10.76u pd=21.36u
* loads are eight times the iload diode, so the diode costs little supply current
* L = 5u keeps the output resistance up at 20 uA
xmpl ILOAD ILOAD VDD VDD sg13_hv_pmos w=2.5u l=5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmp5 OUTP ILOAD VDD VDD sg13_hv_pmos w=20u l=5u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmp6 OUTN ILOAD VDD VDD sg13_hv_pmos w=20u l=5u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u

* miller compensation
* 40 pF puts the unity-gain frequency well below the output pole set by 1.5 uA into 13 pF
* and keeps gm/cc where 30 pF had it with the 3 uA tail, against the phase margin at ff
* each drawn as six 81.5u by 54.335u units under one top plate, because MIM.g allows 5625 um2 a plate
xcc1 OUTP zerop cap_cmim w=163u l=163u
xcc2 OUTN zeron cap_cmim w=163u l=163u
* about 1.3/gm of the output device puts a left-half-plane zero near the output pole
xrz1 zerop firstp VSS rppd w=1u l=150u
xrz2 zeron firstn VSS rppd w=1u l=150u

* common-mode sense
* about 2.2 MOhm each so the sense network does not load the 330 kOhm cells
* drawn as ten 67u stripes with nine bends, which the kit's model gives as l=676.1u without bends
* netgen compares l alone, against a drawn centre line of 680.6u
xrs1 OUTP CMS VSS rhigh w=0.5u l=676.1u
xrs2 OUTN CMS VSS rhigh w=0.5u l=676.1u

.ends ota1
