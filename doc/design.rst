Design
======

pearl-trim is a fully differential MOSFET-C Tow-Thomas biquad on sg13_hv devices. The first integrator (OTA1, C1 = 170 pF) is lossy through the RQ cells and the second (OTA2, C2 = 340 pF) is lossless. All four resistors R1, RQ, R2 and R3 are the same linear resistor cell, so Q = sqrt(C1/C2) = 0.707 and the DC gain is R3/R1 = 0 dB. A cell is a diode-connected device and a triode device of equal size between a signal node and a summing node, both with their bodies on their sources in an isolated p-well. Its conductance is g = K((U0 - VT)/n + Ub - VT - n U0), with U0 the cell's resting drop and Ub = VG - VS the triode gate's level above the summing node.

The tuning block sets VG from a replica stack of cell devices fed by the 5-bit DAC, so one code picked at test sets R and the corner. The summing level VSREF comes from a flipped voltage follower on a 5/14 tap of VDD. A replica cell from a regulated copy of VCM to VSREF gives the current of one cell, which is mirrored into the summing-node sinks and into the OTAs' output loads.

Every figure below names its run: ``signoff sim signoff/lpf.toml BENCH --corner C``, the whole sign-off run, a model record or a table from ``tables/gmid.py``. Since the core was drawn, the filter benches simulate its extracted netlist with the other blocks as schematics; the sections written before that (Operating levels, Linearity revision and the first tables of Noise and Output offset) are schematic runs of the netlist of their time, and say so.

Device tables
-------------

``tables/gmid.py`` sweeps one sg13_hv device of W = 1 um in ngspice at VDS = 1.2 V at each locked corner and its temperature, and writes ``tables/gmid_CORNER.csv`` (gm/ID, VGS, ID/W, VT and n against L). The cell devices use L = 10 um. At gm/ID = 10:

======  =====  ==================  =====  ====================  =====  =======
corner  temp   NMOS VT, body on S  n      NMOS VT, body on VSS  n      PMOS VT
======  =====  ==================  =====  ====================  =====  =======
tt      27 C   0.563 V             1.319  0.675 V               1.268  0.686 V
ss      -40 C  0.656 V             1.309  0.768 V               1.264  0.797 V
ff      85 C   0.467 V             1.331  0.580 V               1.271  0.575 V
sf      -40 C  0.633 V             1.305  0.744 V               1.260  0.720 V
fs      85 C   0.490 V             1.335  0.604 V               1.275  0.649 V
======  =====  ==================  =====  ====================  =====  =======

The body-on-VSS column rests the source at 0.4 V, the summing level. The hand estimates of VT in the architecture (Anti-alias filter macro: architecture, section Operating levels) were 0.69 V at tt and 0.82 V at ss and -40 C. The tables give 0.56 V and 0.66 V, so every level in this design was set from the tables instead. The slope factor is 1.31 to 1.34 with the body on the source, a little above the architecture's 1.28.

Isolated p-well
---------------

``layout/pwell_nmos.py`` draws one sg13_hv_nmos (2/10) in a p-well on nBuLay with an n-well ring at VDD, and ``layout/check.sh pwell_nmos`` (``make pwell``) runs KLayout DRC, Magic extraction and netgen. The last run gave no DRC error in the main and the extra rule decks, an extracted device ``sg13_hv_nmos w=2u l=10u`` whose body is the well net, and "Circuits match uniquely" against ``layout/pwell_nmos.spice``. The cells, the replica stack and the replica cells therefore have their bodies on their own sources, as the architecture intends, and the body-on-VSS cost (0.11 V more VT on the upper stack device and the drift of R7) does not arise.

Core layout
-----------

``layout/rarray.py`` draws the resistor-cell core ``rarray`` into ``build/layout/rarray.gds`` (``make layout``). Every size sits in a constant at the top of the script: finger width, length and count of the cell devices, the replica cell's finger width, and the sink unit's device and degeneration. A finger count, width or length can change there alone, and the same script still drew a core free of DRC errors that matched a schematic with 12 cell fingers of 4.2 um, two 30/10 ng=3 sink devices in series and ten 2.5 um degeneration fingers.

Each series device is one vertical active strip with its gates across it and no contact between them, so it extracts as the schematic's chain of fingers. The source contacts are at the bottom, the drain contacts at the top, and a poly bar along the right side joins the gates. A p+ body tap runs beside every strip, so every device in a well sees the same neighbours. The gate-to-gate gap is 0.38 um everywhere, because a dummy needs a contact in each gap to be a shorted dummy, and the dummies keep the drawn devices' gate pitch that way.

The upper row holds the six isolated p-wells, each ringed by an n-well tap at VDD over its own nBuLay. The N-side wells are the mirror images of the P-side wells about the core's vertical centre line, so every P device has its N partner at the mirrored place.

==========  ====================================================================
well        strips from the outer end (N side mirrored)
==========  ====================================================================
S2P, S2N    dummy, r2 diode, r2 triode, dummy
S1P, S1N    dummy, r1 diode, r1 triode, rq diode, rq triode, r3 diode, r3 triode, dummy
VCM         dummy, st1, st2, dummy
VSREF       dummy, sb1 to sb3, replica cell diode, replica cell triode, sb4 to sb6, dummy
==========  ====================================================================

The VCM and VSREF wells sit side by side in the middle. The lower row holds the seventeen sink units with a dummy unit at each end, the master in the middle and the order S1P, S1N, S2P, S2N, S1P, S1N, S1P, S1N from each end inwards, so the units of every summing node share the master's centroid. A unit holds its two 40/10 sink devices in one active strip of eight gates, 10 um wide, with a contact row in every gap. The row between the two devices is their common node m1, and so is every second row from it, so the lower device's other rows are its source n1 and the upper device's are the drain. Metal2 lines join the rows of each node at the strip's side. The degeneration lies below, folded into two columns of six 4/10 fingers, and a substrate tap strip runs along the unit's left side.

Metal1 carries the device connections and each well's source bus. Metal2 stubs run vertically to Metal3 tracks: drains and triode gates to the tracks over the upper row, and well sources, ring taps, sink drains and sink gates to the tracks between the rows. Every port is labelled in the top cell.

======================================  =======  ===========================
port                                    metal    place
======================================  =======  ===========================
INP INN V1P V1N OUTP OUTN VG VCM RT     Metal3   tracks over the wells
S1P S1N S2P S2N NSG VDD                 Metal3   tracks between the rows
VSREF                                   Metal1   source bus of the VSREF well
VSS                                     Metal1   tap bus under the sinks
======================================  =======  ===========================

The core measures 291.3 um by 312.2 um (90,947 um2). The sink row is 147 um tall and the well row 141 um, and the well row sets the width. The six isolated p-wells have these outer sizes on nBuLay.

==========  ========  =========
well        width     height
==========  ========  =========
S2P, S2N    30.74 um  141.04 um
S1P, S1N    56.34 um  141.04 um
VCM         30.74 um  141.04 um
VSREF       65.34 um  141.04 um
==========  ========  =========

``doc/rarray_layout.png`` is drawn by ``layout/picture.py`` (``make layout-picture``).

Checks
~~~~~~

``make layout-check`` (``layout/check.sh CELL SCHEMATIC`` for rarray and ota1) runs the kit's KLayout deck with and without its extra rules, the kit's antenna deck, ``layout/rules.py``, Magic extraction and netgen. netgen does not drop shorted dummies, so the script leaves out every extracted device whose drain, gate and source share one net before it compares, as the sign-off's own comparison does. The last run on the core gave no DRC error in either rule set, no antenna error, 874 extracted devices of which 196 are dummies, and "Circuits match uniquely" with no property error, and ``layout/rules.py`` failed it on the matching measures below (exit 1), as the mirror-symmetric core must. ``signoff run signoff/rarray.toml --only drc,lvs,pex`` passes all three groups, and ``--only faults`` catches the planted fault in ``tests/faults/triode_gate_on_drain.patch`` in LVS.

``layout/rules.py GDS CELL`` measures two of the kit's rules itself. For LU.b it gives the largest distance from any point of n+ active outside n-well to the nearest p+ tap outside n-well, found by growing the taps with a 64-sided polygon inside a circle and bisecting the reach. For the wide-metal rules it gives the smallest space beside a line wider than the rule's width over a run above the rule's run, and prints ``inf`` where no such space lies within the larger of twice the bound and the bound plus 2 um. It exits with 1 on a violation and with 2 on a missing file, an unreadable GDS, a missing cell, a missing label or a matched group with no device. The kit's KLayout deck, run on two 0.5 um Metal2 lines 0.22 um apart over 5 um and on two 0.5 um Metal1 lines 0.2 um apart, reports neither M2.e nor M1.e, most likely because its check measures a layer against its own wide part with shielding on, as the first ``layout/rules.py`` did. It does report a wide and a narrow Metal2 line 0.22 um apart. ``layout/rules.py`` reports all three, and its tests hold the first two. The deck's LU.b flags only an n+ area that no grown tap touches at all, so on a 60 um n+ strip with one tap at its end it reports nothing, where ``layout/rules.py`` gives 61 um.

==========================  ================  ==========  ==========
rule                        bound             rarray      ota1
==========================  ================  ==========  ==========
LU.b, reach to a tie        at most 20 um     10.80 um    7.67 um
M1.e                        at least 0.22 um  0.40 um     0.29 um
M3.e                        at least 0.24 um  0.70 um     0.70 um
M4.e                        at least 0.24 um  inf         2.13 um
M1.f, M2, M5, TM2.bR        as the rule       inf         inf
==========================  ================  ==========  ==========

Common-centroid redraw
~~~~~~~~~~~~~~~~~~~~~~

A common-centroid core was drawn and checked, and it is not the one in use, because it takes the noise row past its limit. Its script and schematic are in commit ea5ca3b (``layout/rarray.py``, ``spice/rarray.spice``). Every cell and stack device was two strips of 1.9 um in parallel (``lrdev`` as two ``lrhalf`` strings), one on each side of the core's centre line, in one row of nineteen isolated p-wells ordered P, N, N, P along each side, with the VSREF well (replica cell and lower stack) across the centre line and the VCM well beside it. The sinks lay in two rows of eleven slots, S1P and S1N on the two sides of the same distances with signed sums of zero, S2P and S2N crossing between the rows, and the master in the upper row's middle. Every track pair had a VSS shield on each side, every pin label sat at the centre line, a 1.2 um p+ ring at VSS ran around the core, and the script wrote the wells' junctions into ``build/layout/rarray_wells.spice`` for ``spice/lpf.spice``. It measured 569.24 um by 266.71 um (0.152 mm2), gave no DRC or antenna error, matched in netgen and in the sign-off's LVS, and every matching measure below read 0.000.

In the kit's model two 1.9 um strings are not one 3.8 um string. A diode-connected device needs 16 to 19 mV more VGS at 1 uA and the triode resistance is 4 to 5 percent higher. The replica cell, one 1.9 um strip, became exactly half of a cell, where it had carried 2.7 percent less than half of a 3.8 um cell, and the sinks, master and load pulls follow it. The interleaved wells also roughly doubled each summing node's well junction (S1 from 4.28 to 8.21 pF at 0.35 V against 3.3 V, S2 from 2.29 to 5.42 pF, at tt). In the sign-off run of its commit, stopped after the offset, stability and supply rows, it gave:

=====================================  ======================  ====================  ==================
row                                    mirror-symmetric core   common-centroid core  limit
=====================================  ======================  ====================  ==================
noise, ss, 85 C, cap bcs               39.66 uVrms             40.97 uVrms           at most 40 uVrms
offset sigma, worst corner             3.54 mV (sf)            2.76 mV (ss)          at most 8 mV
supply current, tt                     59.16 uA                60.21 uA, 59.72 uA    at most 60 uA
pm_dm_int2, worst corner               58.3 deg (ff)           56.1 deg (ff)         at least 55 deg
VG room, ss, 85 C, 3.0 V               0.029 V                 0.020 V               at least 0 V
drift, ff, -40 C, 3.6 V                2.505 kHz               2.526 kHz             at most 2.60 kHz
=====================================  ======================  ====================  ==================

The supply current's second figure is with the summing level's divider at 11.4 MOhm (section Supply current at tt), which the present netlist keeps. The offset figures are sigmas of the 30 samples of each corner. The mirror-symmetric core's are from the sign-off run of commit 302c703, with OTA1 as its schematic; with OTA1 extracted (commit 406ba4e) the mirror-symmetric core gives 3.90 mV at sf, so the redraw took the worst offset from 3.90 to 2.76 mV on the same OTA1. Neither the extracted OTA1 (40.978 uVrms with OTA1 as its schematic) nor the divider (40.968 uVrms with the 3.8 MOhm divider) moves the noise, so the core's strips and wells raised it. Three ways of bringing it back were run at ss, 85 C on the core's schematic (``noise --corner ss --at temp=85 --schematic``):

============================================  ===========  ==================================================================
change to the sink degeneration               noise        what else moved
============================================  ===========  ==================================================================
none (twelve 4/10 fingers)                    40.98 uVrms
fifteen 4/10 fingers                          39.90 uVrms  cap wcs trims to code 31 at -3.23 dB
eighteen 4/10 fingers                         38.62 uVrms  cap wcs trims to code 31 at -3.48 dB, THD at sf, -40 C -46.45 dB
twenty-four 8/10 fingers (same R, 4x area)    40.77 uVrms
============================================  ===========  ==================================================================

The degeneration's noise is mostly thermal, so only more resistance lowers it, and more resistance raises the summing level, which takes the cells' drive and pushes the slow corner with cap wcs off the end of the trim range (at -3.23 dB the corner sits about 2.5 percent low, at the edge of the trim row). The next layout therefore keeps the 3.8 um strip of every cell device and places the diode and triode devices of each side mirrored about the centre line (P diode at -x1, N diode at -x2, N triode at +x2, P triode at +x1), so each side's pair shares the core's centroid without a change of device, and draws the sinks and tracks as above.

Matching measures
~~~~~~~~~~~~~~~~~

``layout/rules.py`` also extracts the MOS devices from the drawn gates with KLayout's netlist extractor (gate is poly over active, poly under SalBlock or EXTBlock is resistor body and is cut), names nets from the top cell's labels, joins series fingers into chains through unlabelled nets that touch exactly two devices, and leaves out shorted dummies. Each finger counts at the centre of its gate, weighted by its gate area. For rarray it prints the distance between each cell's P and N centroids, the distances of the replica stack and of the replica cell from the centroid of all cell devices, each summing node's sink units against the master (signed centroid, sum of distances and sum of squared distances, with each sink unit placed by its gates on NSG), and each summing node's track resistance: on the Metal3 track under the node's pin label, the sheet resistance (0.088 ohm per square, the kit's typical Metal3) times the squares from the pin to each via whose Metal2 reaches into an isolated p-well, averaged over those vias. For ota1 it prints the distance between the input pair's centroids, and those of the loads, the CMFB pair and the CMFB diodes, each held to the same bound (the same drawn OTA1 in both columns of the table below). Its tests draw small cells with known answers for each measure.

The bounds follow from what a gradient costs at the output. A centroid offset d under a threshold gradient g gives a VT difference of g d; at 1 mV/mm, 0.5 um gives 0.5 uV, against 3 mV of cell share in the offset budget, so the bound is set where drawing tolerance, not matching, limits it. A P/N track resistance difference of 0.5 ohm at the cells' 10 uA moves a summing node by 5 uV, about 50 uV at the output (OTA1's offset gain near 10), against the 8 mV sigma of the offset row. The sink bounds scale with the number of units: 0.5 um of summed distance and 50 um2 of summed squared distance a unit, about 0.1 percent of the squared distance of a unit 200 um from the master.

=====================================================  ==========  =====================  ====================
measure                                                bound       mirror-symmetric core  common-centroid core
=====================================================  ==========  =====================  ====================
cell P against N centroid (r1, rq, r3, r2)             0.5 um      137.0 to 257.0 um      0.000 um
replica stack, replica cell against the cells          0.5 um      4.71, 17.64 um         0.000, 0.000 um
sink S1P against S1N, sum of distances                 3.0 um      75.60 um               0.000 um
sink S1P against S1N, sum of squared distances         300 um2     7873 um2               0.000 um2
sink S2P against S2N, sum of distances                 1.0 um      25.20 um               0.000 um
sink S2P against S2N, sum of squared distances         100 um2     3471 um2               0.000 um2
track resistance, S1P against S1N                      0.5 ohm     33.09 ohm              0.000 ohm
track resistance, S2P against S2N                      0.5 ohm     35.30 ohm              0.000 ohm
ota1 input pair, loads, CMFB pair, CMFB diodes         0.5 um      0.000 um               0.000 um
=====================================================  ==========  =====================  ====================

The present mirror-symmetric core fails every rarray bound, so ``layout/check.sh rarray`` exits with 1 until the core is redrawn (``signoff/pending``). In the common-centroid redraw both track resistances were equal within each pair, and their common part (23.25 ohm for S1, 42.13 ohm for S2) moves both summing nodes together.

Extraction
~~~~~~~~~~

``signoff extract signoff/lpf.toml rarray ota1`` writes ``build/extracted/rarray.spice`` and ``build/extracted/ota1.spice``, with 4990 fF and 5752 fF of capacitance. Much of it is the drawn devices' own gate area at 87.4 aF/um2, because the kit's Magic technology lists the transistor types under ``allpoly`` in its poly-to-substrate capacitance. The extracted netlist therefore carries each gate's capacitance to its body twice, once in the device model and once as a wire capacitor: about 70 fF for each cell device, and 1.53 pF on each of OTA1's inputs to VDD from its 12,800 um2 input devices. The wells' junctions to VDD and the substrate are not in the netlist, so ``spice/lpf.spice`` adds them, typed from the drawn well sizes (``signoff/pending``).

OTA1 layout
-----------

``layout/ota1.py`` draws OTA1 into ``build/layout/ota1.gds`` (``make layout``). It is mirrored about the input pair's vertical axis and measures 361.8 um by 352.5 um (0.128 mm2).

===============  =====================================================================================
part             placement
===============  =====================================================================================
input pair       a quad of eight rows of 64 fingers (10/5), xmp1 top left and bottom right, xmp2 top right
                 and bottom left, one dummy on VDD at each row end, an ntap stripe between every two rows
                 and an ntap ring at VDD around the quad
Miller caps      above the quad, xcc1 left and xcc2 right, each six units of 81.5 by 54.335 um under one
                 TopMetal1 plate on one Metal5 plate
resistors        between the capacitors on the axis: both rhigh serpentines (ten stripes, joined at CMS)
                 and both 150 um rppd zero resistors
NMOS block       lower left in a p+ ring: xmn5 and xmn6 as D6 S D5 S D6, the loads in eight rows in the
                 order 3a 4a 4b 3b 3c 4c 4d 3d, the CMFB diodes as 1ab 2ab 2cd 1cd
PMOS block       lower middle in an ntap ring: xmp5 and xmp6 as D6 S D5 S D6 beside xmpl, the tail and
                 bias in two rows of xmpt, xmpb, xmpt, and xmpc
CMFB pair        lower right in its own n-well on ctail, in the order 1a 2a 2b 1b
channel          seventeen Metal3 tracks under the quad, where every port is labelled on Metal3 pin
===============  =====================================================================================

One MIM plate may hold at most 5625 um2 (MIM.g of the extra rules), so each 163 by 163 um capacitor is drawn as six units, 26,569.8 um2 in all. The schematic keeps one device, which LVS matches to the six in parallel, and the extracted netlist simulates the six with about 39 fF more edge capacitance each. The rhigh sense resistors are drawn as ten 67 um stripes with nine bends, which the kit's model gives as l=676.1u without bends, and the schematic gives them that length, because netgen compares l alone. The schematic's junction areas are the drawn ones, and its estimated wire loads are gone, because the filter simulates the extraction and LVS takes no ideal element.

``layout/check.sh ota1 spice/ota1.spice`` gives no DRC error in the main and extra rule decks, no antenna error, 682 extracted devices of which 16 are dummies, and "Circuits match uniquely" with no property error. ``signoff run signoff/ota1.toml`` checks DRC, LVS and the extraction, catches the planted fault ``tests/faults/ota1_pair_gate_slip.patch`` (one finger of each quad row with the other half's gate) in LVS, and holds the row ota1_pm.

The row ota1_pm is measured by ``benches/ota1_loop.sp`` on the extracted OTA1 in its integrator, with the 170 pF integrating capacitors and their bottom plates, the cells as their conductances at rest and the output loads of the filter. It breaks the differential loop at the outputs and the common-mode loop between CMS and CMI with a double injection, at VSREF and VCM of 0.3 and 1.0 V, 0.45 and 1.3 V and 0.8 and 1.5 V, and prints the least of the six margins.

======  ================  ================  ================  ================
corner  schematic -40 C   schematic 85 C    extracted -40 C   extracted 85 C
======  ================  ================  ================  ================
tt      74.7 deg          65.2 deg          73.7 deg          64.8 deg
ss      75.1 deg          72.0 deg          73.5 deg          71.5 deg
ff      65.7 deg          58.3 deg          65.3 deg          58.0 deg
sf      64.0 deg          57.3 deg          63.6 deg          56.9 deg
fs      76.2 deg          73.1 deg          74.7 deg          72.4 deg
======  ================  ================  ================  ================

Runs: ``signoff sim signoff/ota1.toml loop --corner tt,ss,ff,sf,fs`` with ``--schematic`` on the schematic of that time (estimated wire loads), and without it on the extraction. In the clean-clone ``.ci/run`` of commit 406ba4e, ``signoff run signoff/ota1.toml`` ended in SIGNOFF PASS, with ota1_pm at 56.94 deg (sf, 85 C). In the filter with OTA1 extracted the same run gives pm_dm_int1 67.6 deg (ff) and pm_cm_int1 66.6 deg (sf), against 68.0 and 68.4 deg with OTA1 as its schematic.

Operating levels
----------------

The levels are read by ``benches/levels.inc`` at the code that the production trim picks at 27 C and 3.3 V. The design point is ss, -40 C, 3.0 V with passives wcs, printed by the drift bench at the ss corner.

==============================  ===========================  ===============================
node                            tt, 27 C, 3.3 V, code 13     ss, -40 C, 3.0 V, wcs, code 29
==============================  ===========================  ===============================
VG (all triode gates)           2.778 V                      2.848 V
VSREF                           0.345 V                      0.191 V
summing node S1P                0.383 V                      0.331 V
VCM                             1.399 V                      1.360 V
cell drop U0 (VCM - S1P)        1.016 V                      1.029 V
Ub (VG - S1P)                   2.395 V                      2.517 V
VDD - 0.1 V - VG                0.422 V                      0.052 V
==============================  ===========================  ===============================

Runs: ``function`` at tt and ``drift`` at ss (temp -40, vdd 3.0) in the sign-off run of the spec rows, extracted core.

With these levels the cell's lower region edge (U0 - 0.2 V against VT) leaves 0.25 V at tt and 0.17 V at the design point. The upper edge ((Ub - VT)/n against U0 + 0.2 V) leaves 0.18 V at tt and 0.20 V at the design point. The narrowest window is at ff, -40 C (section Linearity revision).

At the design point the summing node sits 0.14 V above VSREF. The follower's VSREF falls to 0.19 V there, below the 0.35 V that the degenerated sinks need, so the sinks settle the summing node where they can carry the cells' current. The architecture's rule of summing nodes within 5 mV of VSREF is therefore not kept: they are 38 mV apart at tt and 141 mV apart at the design point. The trim absorbs the shift, and the drift bench at ss stays within 1.56 to 2.24 kHz.

VG against VDD - 0.1 V
~~~~~~~~~~~~~~~~~~~~~~

VG stays below VDD - 0.1 V in every run so far. The least room is 0.029 V at ss, 85 C, 3.0 V with code 29 (drift bench at ss in the sign-off run of the spec rows). The room at the design point itself is 0.052 V. Both ends of the temperature range at ss and 3.0 V are now within 50 mV of the limit, because the cells were lengthened until the room was spent on linearity.

The vg_room row bounds the VG budget of the replica stack and the cells, not the DAC's accuracy. The DAC's output devices need about 0.19 V under VDD to stay in saturation, so at ss, -40 C, 3.0 V, code 29, the offset device is 31 mV and a unit's drain-end finger 61 mV short of its saturation voltage, and the DAC gives 2.337 uA against 2.415 uA at 27 C and 3.3 V. The same corner at 3.3 V keeps both in saturation (154 and 121 mV of room) and gives 2.465 uA:

=============================  ============  ============
ss, -40 C, passives wcs        3.0 V         3.3 V
=============================  ============  ============
VG room                        0.051 V       0.236 V
offset device, Vsd - Vdsat     -31 mV        154 mV
unit's drain-end finger        -61 mV        121 mV
DAC current                    2.337 uA      2.465 uA
VSREF                          0.191 V       0.274 V
-3 dB corner                   1.974 kHz     2.142 kHz
=============================  ============  ============

Runs: ``drift --corner ss --at temp=-40 --at vdd=3.0`` and ``--at vdd=3.3``, code 29 (the trim's pick at 27 C and 3.3 V).

The corner falls by 7.8 percent from 3.3 to 3.0 V. The DAC's loss of 5.2 percent, at the corner's sensitivity to the DAC current of 0.61 (the IREF sensitivity of ``integration`` at tt), accounts for about 3.2 percent of it, and the rest is the supply's own effect through VSREF and the summing levels. The loss lowers VG, the safe direction for the VG budget, and the drift row, which carries it, is met (1.974 kHz against 1.40 kHz).

Linearity revision
------------------

THD at -40 C is the third harmonic of the cells at the edges of their window, where the diode device leaves strong inversion at the negative peak and the triode device saturates at the positive peak. The window is W = dU/n - VT(1 - 1/n) - 2a with dU = Ub - 2VT and a = 0.2 V. The trim holds R at 330 kOhm at 27 C, so dU falls as K rises, and the fast, cold corner has the narrowest window. Every cell device (``lrdev``) and the replica cell's half-width device (``lrhalf``) are now thirteen 3.8/10 fingers in series instead of ten. The replica stack is built of the same device, so it follows. K falls by 10/13 and the trim sets a larger Ub for the same resistance. The DAC's offset device carries 1.36 times the reference instead of 1.15, which keeps the trim codes between 2 (ff, cap bcs) and 30 (ss, cap wcs).

The levels below are from the drift bench at the held code. VT is taken from the gm/ID tables at -0.95 mV/K (0.586 V at ff, 0.656 V at ss and 0.633 V at sf, each at -40 C, and 0.537 V at ss, 85 C), with n of 1.331 (ff), 1.309 (ss) and 1.305 (sf). The edges are U0 - a - VT (lower) and (Ub - VT)/n - U0 - a (upper).

====================  =======  ====  =======  =======  ==========  ==========  =======  =========
corner                fingers  code  Ub       U0       lower edge  upper edge  VG room  THD
====================  =======  ====  =======  =======  ==========  ==========  =======  =========
ff, -40 C, 3.6 V      10       3     1.975 V  0.869 V  0.083 V     -0.025 V    1.057 V  -39.9 dB
ff, -40 C, 3.6 V      13       2     2.135 V  0.930 V  0.144 V     0.034 V     0.894 V  -44.1 dB
ss, -40 C, 3.0 V      10       28    2.327 V  0.945 V  0.089 V     0.131 V     0.225 V  -44.1 dB
ss, -40 C, 3.0 V      13       30    2.514 V  1.023 V  0.167 V     0.196 V     0.047 V  -47.9 dB
ss, 85 C, 3.0 V       10       28    2.374 V  0.935 V  0.198 V     0.268 V     0.131 V
ss, 85 C, 3.0 V       13       30    2.507 V  1.003 V  0.266 V     0.302 V     0.026 V  -60.7 dB
sf, -40 C, 3.0 V      10       9     2.144 V  0.906 V  0.073 V     0.051 V     0.449 V
sf, -40 C, 3.0 V      13       8     2.319 V  0.977 V  0.144 V     0.116 V     0.276 V  -44.7 dB
====================  =======  ====  =======  =======  ==========  ==========  =======  =========

These levels were run on the thirteen-finger netlist before the OTA and sink sizing of the section Noise. On the present netlist the codes are 29 at ss (cap wcs) and 7 at sf (cap bcs), VG room at ss and 3.0 V is 0.051 V at -40 C and 0.028 V at 85 C, and THD at -40 C is -48.0 dB at ss and -46.9 dB at fs (``drift`` and ``thd --corner ss,fs``).

Runs: ``drift`` and ``thd`` at ff, ss and sf. The THD of the ten-finger cells at ff and ss is from the sign-off run. The thd bench at ss and at ff runs at the corner's own supply (3.0 V and 3.6 V). With thirteen fingers the thd row is met at -40 C at tt (-47.0 dB), ss (-47.9 dB) and fs (-46.7 dB), and missed at ff (-44.1 dB) and sf (-44.7 dB). At 85 C every corner run gives -55.3 dB or better.

Attempts
~~~~~~~~

The cell-pair bench (``signoff sim signoff/rarray.toml cells --corner ff``) reproduces the filter's THD within 0.6 dB in seconds, so each lever was first tried there.

=======  ==================================  ====================  =================  ================  ===============  ==========
attempt  change                              cells, ff, -40/85 C   thd, ff, -40 C     thd, ss, -40 C    VG room, ss,     kept
                                                                                                        -40/85 C, 3.0 V
=======  ==================================  ====================  =================  ================  ===============  ==========
before   ten fingers, stack 2 over 6         -40.5/-51.1 dB        -39.9 dB           -44.1 dB          0.225/0.131 V
1        stack 2 over 8                      not run               not run            not run           not run          no
2        stack 2 over 9                      -40.4/-50.5 dB        not run            not run           not run          no
3        eleven fingers, offset 1.22         -42.1/-52.9 dB        -41.7 dB           -45.6 dB          0.158/0.083 V    superseded
4        twelve fingers, offset 1.29         -43.4/-54.8 dB        -42.8 dB           -47.0 dB          0.089/0.049 V    superseded
5        thirteen fingers, offset 1.36       -44.5/-56.8 dB        -44.1 dB           -47.9 dB          0.047/0.026 V    yes
=======  ==================================  ====================  =================  ================  ===============  ==========

Attempt 1 gave -42.95 dB at tt, -40 C in the thd bench. Attempt 4 gave -45.8 dB at tt, -40 C. The trim bench met its row at ss and ff in attempts 3, 4 and 5 (1.985 kHz at both corners in attempt 5, codes 10 and 30 at ss, 2 and 15 at ff).

What each lever bought
~~~~~~~~~~~~~~~~~~~~~~

The stack tap bought nothing. Lowering U0 raises g at a given dU, because g = K((U0 - VT)/n + Ub - VT - n U0) falls with U0 for n above 1, so the trim answers a lower tap with a lower Ub. With thirteen fingers in the cell-pair bench, taps of 2 over 4, 6, 9 and 12 gave -45.0, -44.5, -43.9 and -43.6 dB at ff, -40 C for Ub at ss, -40 C of 2.561, 2.533, 2.503 and 2.482 V. That is 17 to 19 dB per volt of Ub at ss, -40 C, the same slope as the cell length gives, so the tap only moves the design along the same curve. The edges at ff, -40 C stay unequal (0.144 and 0.034 V), and the edge model does not predict the THD there, which suggests that both edges are soft at these overdrives.

Cell length bought 4.2 dB at ff, -40 C for 0.178 V of VG at ss, -40 C, and 3.8 dB at ss, -40 C. The longer devices carry less DC current at the same conductance, so the summing node at ss, -40 C fell from 0.349 to 0.339 V and gave back 10 mV of VG room. The cost is VG room at both ends of ss, a lower corner at ss, 85 C and 3.0 V (1.555 kHz against 1.787 kHz, limit 1.40) and 30 percent more gate area on VG.

A DAC current that rises at cold was not built. In the cell-pair bench with an ideal stack current shaped by half of 1/T, ten fingers gave -42.10 dB at ff, -40 C with Ub of 2.406 V at ss, -40 C, against -42.08 dB at 2.407 V for eleven unshaped fingers. At -40 C the shaping is therefore worth exactly its cost in VG at ss, and it only moves room from the hot end to the cold one. With thirteen fingers the cold end has 21 mV more room than the hot end, so balancing both would be worth about 10 mV of VG at ss, -40 C, or 0.3 dB, against a wider DAC range for the new reference's spread and a larger drift. A DAC output that needs less than 0.1 V is not a lever, because the vg_room row holds VG at VDD - 0.1 V at most.

Budget at the fast, cold corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VG budget at ss, -40 C and 3.0 V is

   VS + 2 VT + r dU(ff, -40 C) <= VDD - 0.1 V = 2.90 V

with r = dU(ss, -40 C) / dU(ff, -40 C), which is 1.25 to 1.27 in every attempt because both corners sit at the same temperature and share the trim target. With VS = 0.339 V and VT = 0.656 V the budget allows dU(ff, -40 C) of 1.00 V at most. Between attempts 4 and 5, THD at ff, -40 C fell 23 dB per volt of dU there, and -46 dB needs about 1.04 V, which takes VG at ss, -40 C to about 2.95 V. The cell-pair bench, carried to sixteen fingers, puts it at 2.95 to 2.97 V. The thd row at ff, -40 C is therefore out of reach by about 50 mV of VG at ss, -40 C, 3.0 V, and the best that the full budget can give is about -45 dB. The stretch limit of -55 dB is further out. Closing the row needs the summing node at ss, -40 C at about 0.29 V instead of 0.339 V, and that room belongs to the sinks' degeneration, which sets their noise and offset. Neither is traded for THD. The sf corner misses for the same reason at a smaller margin (-44.7 dB with 0.276 V of VG room), and its room cannot be used without the ss corner's.

Other rows after the revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============================  =======  ================  ===============  ======
row                            corner   ten fingers       thirteen         limit
=============================  =======  ================  ===============  ======
idd                            tt       58.2 uA           57.3 uA          60 uA
function_tt                    tt       not run           -2.92 dB         -3.28 to -2.76 dB
input_current                  all      8.17 uA           7.74 uA          8.5 uA
noise, -40 C                   sf       56.7 uVrms        49.8 uVrms       40 uVrms
pm_cm_int1                     sf       56.3 deg          55.3 deg         55 deg
drift                          ss       1.787 kHz         1.555 kHz        1.40 kHz
offset, 30 samples             tt       6.6 mV            6.4 mV           8 mV
=============================  =======  ================  ===============  ======

The ten-finger figures for idd, input_current and pm_cm_int1 are the earlier ones in this document and the sign-off run. Both noise figures are from ``noise --corner sf``, and both drift figures from ``drift --corner ss`` at 85 C and 3.0 V. The noise falls because the cells' flicker noise falls with their area and the sinks carry less current. The stability bench at tt (pm_cm_int1 60.0 degrees) and the start-up bench at ff (0.21 ms) meet their rows. A cell device now has 494 um2 of gate instead of 380 um2, so the cells' share of the offset falls. The offset bench was run at tt only.

DAC slope against code
----------------------

The budget above holds r = dU(ss, -40 C) / dU(ff, -40 C) fixed, which is true only while the DAC current has one temperature curve at every code. The fast corners hold low codes (ff with cap bcs code 2, sf code 7), where the offset device gives about 95 and 85 percent of the DAC current, while ss with cap wcs, which binds VG, holds code 29 to 30, where it gives about 55 percent. A shaping current Ish(T) that is zero at and above a crossing temperature T0 near 27 C is therefore added to the offset device's reference and taken, 1.27 times larger, from the units' reference. At -40 C the offset current rises by alpha and every unit falls by 1.27 alpha, so the DAC current at code 29.5 stays flat in temperature and VG at ss does not move, while the low codes get the rise that widens the window at the fast, cold corners.

With an ideal shaping current on the schematic, alpha of 0.23 gave -46.5 dB at ff, -40 C, 3.6 V and -46.2 dB at sf, -40 C, 3.0 V, and alpha of 0.30 gave -47.3 and -46.7 dB, VG room at ss of 0.050 V at -40 C and 0.0285 V at 85 C (unchanged), and 2.501 kHz at ff, -40 C, 3.6 V (Anti-alias filter macro: architecture, section Second revision). sf reaches -46 dB at alpha of about 0.20, and the drift row at ff, -40 C, 3.6 V (2.60 kHz) caps alpha at about 0.37. Once the trim's landing half a step high is counted at code 0, the usable window is 0.20 to 0.32, and the design aims at 0.26.

Circuit
~~~~~~~

The shaping generator is a block of its own (``spice/shaper.spice``), placed beside the tuning block and fed from VDD and the tuning block's PB line.

==========================  ===============================================================================
part                        what it does
==========================  ===============================================================================
PTAT core                   pnpMPA Q1 (one unit) and Q2 (eight units), an NMOS pair of 30/40 over them and
                            a PMOS mirror of 4/40 on top, with R2 (eight rppd units) in series with Q2, so
                            Ip = dVBE / R2
CTAT branch                 an NMOS equal to the pair's, on the core's NMOS gate line, with its source on R1
                            (101 units), so Ic = VBE1 / R1 while its VGS matches the pair's near T0
difference and clip         a PMOS copy of Ip and the CTAT branch meet at one node, whose PMOS diode (six
                            7.75/10 fingers) takes Ic - Ip; above T0 the node rises to VDD and the diode
                            carries nothing
outputs                     ISU, ten 8/10 copies of the diode, sourced into the units' line PBU; ISO, seven
                            copies into a cascoded NMOS mirror of eight to nine, sunk from the offset line
                            PBO, so ISU is 1.27 times ISO
start-up                    three equal 1/40 PMOS on PB feed about 25 nA each into both sides of the core
                            and into the difference node, so the core has no state without current; the
                            current entering each side is the same, so Ip and Ish keep the values of the
                            core without them
==========================  ===============================================================================

R1 and R2 are series strings of one rppd unit, so T0 is set by their ratio and the pnp's VBE, and only alpha scales with the sheet resistance (1/R, 234 to 286 ohm/sq over the res corners). R1 of 101 units against R2 of 8 puts T0 at 25.8 C at tt, and the ratio is set in steps of one unit of R1 (about 1.4 K each), just below the trim temperature, so that the trim never sees the shaping and the hot end keeps today's levels.

The tuning block gets two new reference lines at a quarter of the old line current, each a PMOS diode fed by an NMOS from the IREF diode, both 10/40 (four 10/10 fingers in series), so the line keeps the old diode's width and gate pitch: PBO for the offset device (13.6/10, 1.36 uA) and PBU for the units (1/30 each, about 36.7 nA in place). Devices of 2.5/10 would give 237 nA instead of 250 nA and a temperature slope of their own (review item S1). ISO adds to PBO's diode current and ISU replaces part of PBU's. The summing-level follower's bias (xmb) stays on the old PB line, which is not shaped, because VSREF would otherwise move by 19 to 35 mV at -40 C.

Levels
~~~~~~

Hand figures from one pnpMPA (2 um2 emitter) and rppd in ngspice at tt (VBE at 100 nA: 0.797 V at -40 C, 0.677 V at 27 C, 0.570 V at 85 C; dVBE for eight to one: 42.4, 54.6 and 65.2 mV; rppd within 1 percent from -40 to 85 C), with R2 = 10 units and R1 = 120 units of 52 kOhm (0.5/100 um each).

======================  =========  =========  =========  =========
quantity                -40 C      27 C       32 C       85 C
======================  =========  =========  =========  =========
Ip = dVBE / R2          82 nA      105 nA     107 nA     125 nA
Ic = VBE1 / R1          127 nA     109 nA     107 nA     91 nA
Ish = Ic - Ip           45 nA      4 nA       0          0 (clipped)
======================  =========  =========  =========  =========

Ish rises by about 0.61 nA/K below T0, about 40 nA at -40 C with T0 at 26 C. Mirrored at about 1.6 into PBO (65 nA) and 1.27 times that into PBU (82.5 nA), it gives alpha = 65 nA / 0.25 uA = 0.26, 0.236 at res wcs and 0.289 at res bcs. The figures above are the plan's, for R2 = 10 and R1 = 120 units, whose T0 is 33 C. The built generator, with R2 of 8 and R1 of 101 units, is measured below.

Budgets
~~~~~~~

========================================  ==========================================================================
quantity                                  budget
========================================  ==========================================================================
alpha, nominal and over res corners       0.26, 0.236 to 0.289, inside the usable 0.20 to 0.32
T0                                        26 C nominal. One sigma of about 2 K: 1.6 K from the NMOS pair's offset
                                          (0.49 mV between two 20/20 devices, 3 K/mV on dVBE; built at 30/40, three
                                          times the area, so about 0.28 mV and 0.9 K), 0.2 K from the PMOS mirror, 0.2 K from the pnp over the hbt corners,
                                          0.15 K from the R1/R2 ratio and about 1.5 K from the difference copies at 0.9
                                          percent, which are sized for 0.5 percent. The kit has no pnpMPA mismatch
                                          model, so Q1 against Q2 is an assumption. Below 27 C alpha shrinks to alpha
                                          (T0 + 40) / 67 (0.21 at res wcs and T0 - 3 sigma); above it the hot end
                                          loses 0.034 uVrms a kelvin at ss, 85 C, cap bcs
supply current at tt                      core 0.21, CTAT branch 0.11, difference copies 0.22, start-up 0.02 and
                                          outputs 0.01 uA at 27 C, plus the two quarter lines 0.5 uA: 1.07 uA of
                                          the 2.11 uA of room (built: the generator takes 0.40 uA)
noise, 10 Hz to 2 kHz                     0.2 uVrms of the 0.40 uVrms of room at both temperature ends, for the
                                          shaping, the quarter lines and T0 above 27 C (0.17 uVrms at T0 + 3 sigma).
                                          Shaping and line noise reach VG, common to every cell, and the output only
                                          through cell mismatch; at 85 C the shaping is clipped and only the quarter
                                          lines add noise
VG room at ss, 3.0 V                      unchanged at both ends: the DAC is flat at code 29.5 at -40 C, and at 85 C
                                          the shaping is zero, as at the trim
trim range at 27 C, 3.3 V                 at code 2 each nA of Ish left at 27 C adds 8 nA of DAC current (0.22 of
                                          a step); with T0 at 26 C nothing is left, and at T0 + 3 sigma (32 C) the ff,
                                          cap bcs code falls by about one step, from code 2
drift at ff, -40 C, 3.6 V                 about 2.45 to 2.50 kHz at alpha 0.26 to 0.29, limit 2.60 kHz
start-up                                  the core starts from zero with IREF late; codes 0 and 31 differ by 31
                                          units and Ish at -40 C lies in its window after a VDD ramp, at both
                                          temperature ends
the core's loop                           its return ratio through the PMOS mirror stays below 1 at every corner
                                          (the degeneration by R2 makes it so); the bench prints it
========================================  ==========================================================================

Measured
~~~~~~~~

The generator alone on copies of the two quarter lines, of the offset device and of one unit (``shaper --corner C`` at each corner's own supply):

======================  =========  =========  =========  =========  =========
quantity                tt         ss         ff         sf         fs
======================  =========  =========  =========  =========  =========
Ip, -40 C               105.5 nA   95.8 nA    117.3 nA   117.0 nA   95.8 nA
Ip, 27 C                134.4 nA   122.1 nA   149.5 nA   149.2 nA   122.2 nA
Ip, 85 C                158.7 nA   144.2 nA   176.4 nA   176.1 nA   144.2 nA
Iso, -40 C              66.1 nA    59.6 nA    73.9 nA    74.0 nA    59.7 nA
Isu / Iso               1.268      1.269      1.267      1.268      1.268
T0                      25.7 C     25.3 C     25.9 C     26.6 C     25.1 C
alpha                   0.260      0.235      0.289      0.291      0.235
supply current, 27 C    0.403 uA   0.366 uA   0.449 uA   0.448 uA   0.366 uA
core loop, largest      -5.0 dB    -5.1 dB    -5.0 dB    -4.9 dB    -5.1 dB
======================  =========  =========  =========  =========  =========

Alone from the unpowered state (``shaper_startup``, VDD ramped in 10 us, the reference 0.3 ms late with a 50 us edge and time steps of at most 50 ns), Ip ends within 0.001 percent of its operating point at -40 and 85 C at every corner and supply, 290 to 350 us after the reference arrives. The core's return ratio, broken at its NMOS gate line with a double injection, stays 5 dB under unity at every frequency at -40, 27 and 85 C, so the loop has no crossing and no phase margin to hold. The row shaper_loop (the project's own) holds it under 0 dB at every corner. The start-up feed's three 1/40 devices add about 0.4 K of T0 for each percent of mismatch between them, which the T0 budget above does not yet carry. Mismatch and noise of the generator were not simulated in its own bench. In the filter, the noise bench counts its devices as a group of their own (noise_shaping_pct).

A variant with R1 five units shorter puts T0 at 34.5 C at tt and 33.9 C at ss, beyond T0 + 3 sigma. At ss, 85 C, cap bcs its trim code falls from 10 to 9 and the noise is 39.87 uVrms against 40 (``noise --corner ss --at temp=85`` on a copy of the netlist with R1 of 96 units).

In the filter, with the drawn core extracted, the sign-off run of the spec rows gives THD at -40 C of -47.42 dB at ff and -46.68 dB at sf, the worst two corners, against -44.20 and -44.60 dB before the shaping. At ff, -40 C, 3.6 V the offset device carries 1.779 uA against 1.370 uA at 27 C, 30 percent more, and the corner is 2.505 kHz against the drift row's 2.60 kHz. VG room at ss is 0.052 V at -40 C and 0.029 V at 85 C, as before, and the supply current at tt is 59.16 uA.

DAC compliance limits the flatness at ss, -40 C, 3.0 V, where the offset device is already out of saturation (VDD - VG = 0.151 V). There the error lowers the DAC current, the safe direction for VG, and the level table records it.

Verification
~~~~~~~~~~~~

The drift bench prints the DAC current and the offset device's current at the held code at the corner's temperature and at 27 C, with the generator's Ip, Iso and Isu, so the alpha that each corner gets is on record (at the ss code the DAC current alone hardly moves, by design). The start-up bench ramps VDD with IREF present at the corner's own temperature, and with IREF arriving 0.3 ms late at -40 C and at 85 C. After each ramp it holds VCM, VG, VSREF, NSG and the generator's gate line against the operating point, requires the generator's Ip of at least 38 nA (a clipped Ish cannot tell a dead core at 85 C), requires the units switched in between codes 0 and 31 to carry 31 times one unit's current within one unit (the offset device's own change between the two codes, down to -21.6 percent at ss, 85 C, 3.0 V where the DAC leaves saturation, is printed beside it), and at -40 C requires Iso between 0.20 and 0.32 of the offset line's feeder current, the usable window of alpha. The shaper bench runs the generator alone on copies of the two lines and prints Ip at both ends and at 27 C, T0, alpha, the ratio of Isu to Iso, its supply current and the return ratio of the core's loop. The crossings add ff and sf at -40 C with the res end opposite to the cap end, where alpha is smallest at the lowest codes. thd, drift, vg_room, noise, offset, idd and every phase margin run at every corner in the sign-off run, and noise also at ss, 85 C, cap bcs with T0 moved to its worst.

Stretch limit at the fast, cold corner
--------------------------------------

THD falls as the stack current raises Ub, because the cells' window widens, but the corner rises with it. Holding higher codes at ff, -40 C, 3.6 V, passives bcs (the trim picks code 2) gives the trade directly:

=====  ===========  ===========================  ==========
code   corner       corner against code 2        THD
=====  ===========  ===========================  ==========
2      2.122 kHz    1.000                        -44.18 dB
10     2.433 kHz    1.147                        -46.87 dB
16     2.655 kHz    1.251                        -48.75 dB
22     2.866 kHz    1.350                        -50.54 dB
31     3.168 kHz    1.493                        -53.11 dB
=====  ===========  ===========================  ==========

Runs: the thd deck of ``thd --corner ff --at temp=-40`` with the trim search replaced by a held code and an AC sweep added, on the netlist without shaping, with the core extracted and the other blocks as schematics.

THD falls by about 18 dB for each doubling of the corner. Extrapolated from codes 22 and 31, -55 dB needs about 1.60 times the trimmed corner, about 3.4 kHz, while the drift row allows 2.60 kHz, 1.225 times. At that bound THD is about -48.3 dB (interpolated between codes 10 and 16), so the drift row caps any lever that widens the window by raising the stack current at the cold end, and the stretch row at ff, -40 C is out of reach of the DAC slope. Reaching -55 dB there would need a wider window at the same corner, which is the cells' own linearity (their length and the stack's tap, section Linearity revision), not the tuning.

Summing level against VSREF
---------------------------

The replica cell rests on VSREF, while the sink units need about 0.335 V to saturate. At the cold corners VSREF is lower than that, so the summing nodes settle where the units, partly in triode, carry the cells' current. The gap takes Ub from the cells without moving VG, because the stack rests on VSREF. ``headroom`` (``make headroom``, on the core's schematic) prints each summing node's gap to VSREF and each sink unit's drain-end finger against its saturation voltage.

Two ways of closing the gap were run on copies of the netlist at sf, -40 C (thd, headroom) and for noise at sf, -40 C and ss, 85 C, both with cap bcs, all on the core's schematic (``--schematic``):

==========================================  =========  ============  ============  ===========  ===========
netlist                                     gap, S1    sink margin   THD, sf       noise, sf    noise, ss
                                                                     -40 C         -40 C        85 C
==========================================  =========  ============  ============  ===========  ===========
present                                     87.7 mV    -114 mV       -44.60 dB     39.00 uV     39.59 uV
degeneration halved (six 4/10 fingers)      43.0 mV    -43 mV        -45.58 dB     44.55 uV     44.07 uV
replica cell on the summing nodes' mean     960 mV     +1056 mV      -42.79 dB     15.43 uV     22.73 uV
==========================================  =========  ============  ============  ===========  ===========

Halving the degeneration halves the gap and buys 1.0 dB at sf, but the sinks' thermal and flicker noise then take the noise row to 44 to 45 uVrms, 4 to 5 uVrms over its limit. Resting the replica cell on the summing nodes (an ideal average, to bound the lever) removes the only level that defines the summing nodes' common mode, because the sinks then track the cells at any level. The summing nodes float up to 1.17 V, the cells' drop collapses to 88 mV and THD gets worse. Neither pays, so neither was built, and the lever at sf is the DAC slope instead.

Budgets
-------

Supply current at tt
~~~~~~~~~~~~~~~~~~~~

The supply bench gives 58.2 uA at tt (limit 60 uA), and each input pin takes 5.03 uA from the driver, which is one cell's DC current I_cell. The split below follows from the mirror ratios in the netlist with that I_cell. Its total is 57.3 uA, and the remainder is in devices not counted here.

=========================================================  =========
item                                                       current
=========================================================  =========
OTA1 output stages, two cells each side plus 1.6 uA floor  23.2 uA
OTA2 output stages, one cell each side plus 1.6 uA floor   13.2 uA
OTA output load diodes (1:8)                               2.3 uA
OTA first stages and CMFB (tail 3 uA, CMFB 0.25 uA, bias)  8.5 uA
tuning: DAC at code 13                                     1.6 uA
tuning: replica cell, sink master and load pull            5.6 uA
tuning: follower, error amplifier, VDD divider             1.9 uA
bias: PMOS reference line                                  1.0 uA
**sum**                                                    **57.3 uA**
measured (``supply --corner tt``)                          58.2 uA
=========================================================  =========

The architecture's 51 uA assumed 31 uA of cell current through the OTA outputs. The cells carry 5.0 uA each at their 0.93 V drop, so the outputs carry 30.2 uA of cell current, and the floors and first stages are a little above plan. The split is for the ten-finger cells. With thirteen fingers (section Linearity revision) the supply bench gives 57.3 uA, and each input pin takes 4.91 uA. OTA1's tail at 4 uA and its CMFB tail at 0.33 uA (section Noise, attempt four) add 1.1 uA to the first stages; the sign-off run then gave 57.89 uA at tt, at code 12. The two quarter lines (0.5 uA) and the shaping generator (0.40 uA) bring it to 59.16 uA at code 13 in the sign-off run of the netlist before the common-centroid core, 0.84 uA under the limit.

The common-centroid redraw (section Common-centroid redraw) raised it to 60.21 uA at code 13 (``supply --corner tt``, both drawn blocks extracted, and the same with ``--schematic``), where the mirror-symmetric core gives 59.16 uA at the same code on the schematics. Its replica cell carried 2.41 against 2.35 uA, because it was exactly half of a cell made of the same 1.9 um strips, and the sinks, the master and the load pulls follow it. The summing level's divider in the tuning block then went from 3.8 to 11.4 MOhm (fourteen rhigh segments of 600 squares), which saves 0.49 uA and moves the tap's pole with its 0.6 pF from about 300 to 100 kHz, and gave 59.72 uA with that core. The present netlist keeps the divider with the mirror-symmetric core, and ``supply --corner tt`` gives 58.67 uA on it at code 13, 1.33 uA under the limit.

Noise
~~~~~

The noise bench gives input-referred noise from 10 Hz to 2 kHz by ``.noise``, with the code trimmed at 27 C and 3.3 V and then held, at both ends of the temperature range. ``benches/noise_split.py`` splits each run by block. The worst case is sf at -40 C (3.0 V, passives bcs), where the budget is set. The table gives the noise power there in uV2 from ``noise --corner sf``, for the first circuit and for the present netlist.

=====================================  ==============  ===========  ===========
block                                  first circuit   budget       present
=====================================  ==============  ===========  ===========
OTA1 input pair                        1169            200          371
sinks, devices                         284                          147
sinks, degeneration                    655                          541
sinks together                         939             500          688
signal cells                           724             500          722
OTA1 other devices and OTA2            386             300          291
**total**                              **3217**        **1600**     **2071**
**rms**                                **56.7 uV**     **40 uV**    **45.5 uV**
=====================================  ==============  ===========  ===========

After attempt three the sizes were: OTA1's input pair 2560/5 (12800 um2 each, in its own block ``ota1``), OTA2's 1570/3.7 (5800 um2), each sink unit a 40/20 device (800 um2) over twelve 4/10 triode fingers (1/30, 480 um2, the same ratio and drop as before) and each CMFB input device two 0.5/10 in series (attempt four below adds OTA1's tail and Miller capacitors). Over the corners that netlist gave:

======  ==================================  ==================================
corner  -40 C                               85 C
======  ==================================  ==================================
tt      38.5 uVrms (cells 598, sinks 601)   36.7 uVrms (cells 493, sinks 611)
ss      39.8 uVrms (cells 521, sinks 444)   39.2 uVrms (cells 442, sinks 469)
ff      42.5 uVrms (cells 660, sinks 978)   39.5 uVrms (cells 530, sinks 860)
sf      45.5 uVrms (cells 722, sinks 688)   42.0 uVrms (cells 562, sinks 659)
fs      38.2 uVrms (cells 519, sinks 501)   36.6 uVrms (cells 438, sinks 513)
======  ==================================  ==================================

Runs: ``noise --corner C`` at each corner. That netlist missed the row at sf at both temperatures and at ff at -40 C.

OTA1's pair did not fall as far as its area grew, because its noise and offset reach the output about twice as strongly at sf as at tt. The sensitivity bench at sf gives 21.7 from OTA1's input (10.4 at tt). At sf and ss, -40 C, the sink master, fed from the replica cell below the summing nodes, carries more than the signal cells can give, so the sink units leave saturation and the six units on a first summing node conduct more than its three cells. What is left of the pair's noise is then thermal, and area does not reduce it. The sinks' own floor is thermal noise of the degeneration, about 4kT I/Vr, and a larger drop Vr raises the summing nodes at ss, -40 C, where the trim then runs out of code. At ff, -40 C the sink devices' flicker noise is the larger part (503 uV2 of 978).

The attempts below were run on copies of the netlist (``noise --corner sf --at temp=-40``). Except where a row says otherwise, each sizing applies to both OTAs.

=======================================================  ==========  ==============================================================
change from the first circuit                            sf, -40 C   result
=======================================================  ==========  ==============================================================
input pair 640/9                                         51.8 uV     pair 569, OTA1 other devices 330 (moderate inversion)
input pair 1570/3.7                                      49.2 uV     pair 457
and sinks 40/20 over twelve 4/10                         46.4 uV     sinks 689
and twelve 3/10 (1/40)                                   45.2 uV     not kept: code 31 at ss, summing node 0.404 V at ss, -40 C
input pair 2560/5, sinks 40/20 over twelve 4/10          45.4 uV     pm_cm_int1 55.2 deg at sf until the CMFB change
and sink device 80/10 or 160/10                          46.6 uV     not kept, 46.3 uV for 160/10
and 160/10 over twelve 5/10 (1/24)                       45.6 uV     not kept: OTA1 pair 207, but sinks 962
and sink device 80/20, twelve 4/10 or 4.5/10             46.0 uV     not kept, 45.6 uV for 4.5/10
and twelve 3.5/10 (1/35)                                 44.8 uV     not kept: code 29 at ss and 19 mV less cell drop at ss, -40 C
and first-stage loads 10/80                              44.0 uV     not kept: pm_cm_int1 44.1 deg at sf
and cell devices twenty 7.6/10 (same W/L, 4 times area)  40.3 uV     cells 364, run to size the cells' lever only
present netlist, OTA2's pair 1570/3.7                    45.5 uV     pm_dm_int2 62.6 deg at ff against 55.3 with the larger pair
and sink device 80/40 (four 80/10 in series)             45.0 uV     not kept: sink gate area doubled again and the core redrawn
=======================================================  ==========  ==============================================================

The table above was run on the ten-finger cells with each corner's own capacitor end. The netlist of attempt three (thirteen-finger cells, sinks 40/20, the drawn core extracted) ran with both capacitor ends in the sign-off run of its commit, and cap bcs was the worse end everywhere:

======  ===========  ===========
corner  -40 C        85 C
======  ===========  ===========
tt      37.22 uVrms  37.01 uVrms
ss      40.77 uVrms  40.88 uVrms
ff      38.18 uVrms  37.53 uVrms
sf      40.09 uVrms  39.56 uVrms
fs      38.58 uVrms  37.85 uVrms
======  ===========  ===========

The row misses at ss at both temperatures and at sf, -40 C, by at most 0.9 uVrms. The ss corner with cap bcs is the crossing that the second review named (C2): the trim answers the smaller capacitors with a larger R at the slow corner. Two more changes were run on copies of that netlist at sf, -40 C:

===========================================================  ==========  ==========================================================
change from attempt three's netlist                          sf, -40 C   result
===========================================================  ==========  ==========================================================
OTA1 first-stage loads 20/40 and CMFB diodes alike           39.88 uV    not kept: pm_cm_int1 58.0 deg, for 0.2 uV
OTA1 tail 4 uA (sixteen units), CMFB diodes at 1/16          38.59 uV    not kept: pm_cm_int1 51.7 deg at sf
===========================================================  ==========  ==========================================================

The larger tail raises the pair's gm, and with it the common-mode loop's gain, through the loads' mirror ratio.

Attempt four takes the tail to 4 uA and scales the CMFB tail with it (0.33 uA), so each CMFB diode keeps 1/12 of a load's current and keeps its size. On the present netlist at ss, 85 C, cap bcs (the worst point of the sign-off run) the split of the noise power was: sink degeneration 33.6 percent, cells 26.3, OTA1's pair 17.1 and its other devices 11.5, sink devices 7.2, OTA2 4.3 (``noise --corner ss --schematic``); the pair's part there is mostly thermal, which falls as its gm rises. The larger gm also raises OTA1's unity-gain frequency, and the OTA loop bench with model loads (``BLOCK=ota1 benches/blocks/ota_loop.sh``) then gave pm_dm of 52.1 deg at ff and at ff, 85 C, 3.0 V, passives bcs. The Miller capacitors therefore grow from 30 to 40 pF (163 um square, bottom plates 0.21 pF), which puts gm/Cc back where it was. On the extracted core:

============================  =============================  =============================
point                         tail 4 uA, 30 pF               tail 4 uA, 40 pF (kept)
============================  =============================  =============================
noise, ss, 85 C, cap bcs      39.54 uVrms                    39.62 uVrms
noise, ss, -40 C, cap bcs     39.46 uVrms                    39.52 uVrms
noise, sf, -40 C, cap bcs     38.95 uVrms                    39.01 uVrms
noise, sf, 85 C, cap bcs      38.43 uVrms                    38.50 uVrms
pm_dm_int1 (least, ff)        60.5 deg                       67.6 deg
pm_cm_int1 (least, sf)        61.2 deg                       67.8 deg
pm_dm_int2 (least, ff)        58.0 deg                       58.0 deg
OTA1 alone, pm_dm least       52.1 deg (ff)                  58.4 deg (ff; ff, 85 C, 3.0 V)
idd at tt                     58.38 uA
start-up, worst               0.265 ms (fs)
============================  =============================  =============================

Runs: ``noise --corner ss,sf``, ``stability`` at the five corners, ``supply --corner tt`` and ``startup`` at the five corners for the first column; ``noise --corner ss,sf``, ``stability`` at the five corners and the OTA loop bench at the five corners and the six crossings for the second. The sign-off run (``.ci/run`` on a clean clone, drawn core extracted) then gave, with cap bcs the worse end everywhere:

======  ===========  ===========
corner  -40 C        85 C
======  ===========  ===========
tt      36.74 uVrms  36.54 uVrms
ss      39.52 uVrms  39.60 uVrms
ff      37.83 uVrms  37.14 uVrms
sf      39.01 uVrms  38.48 uVrms
fs      37.85 uVrms  37.18 uVrms
======  ===========  ===========

The row is met at every corner, with 0.40 uVrms of room at ss, 85 C. In the same run idd is 57.89 uA at tt, the least phase margins 67.6 deg (pm_dm_int1, ff), 67.8 deg (pm_cm_int1, sf) and 58.0 deg (pm_dm_int2, ff), and offset 3.37 mV sigma at sf.

The cells' own area is the lever that is left. Four times the area of each cell device at the same W/L halves the cells' share (722 to 364 uV2) and brings sf, -40 C to 40.3 uVrms, which the cell block's layout and VG start-up charge must then carry.

Output offset
~~~~~~~~~~~~~

The sensitivity bench inserts test sources between the OTAs and the network of the filter's body (``lpfbody``, the same subcircuit that ``lpf`` uses) and gives the true gains to the differential output. On the present netlist these are 10.4 from OTA1's input offset, 3.5 from OTA2's and 0.328 mV per nA of error current at either summing node at tt (``sensitivity --corner tt``), and 21.7, 7.2 and 0.368 mV per nA at sf, -40 C (``sensitivity --corner sf``). The architecture assumed about 10 and 5. The device sigmas come from the kit's mismatch model (sigma VT = 7 mV um / sqrt(WL) for sg13_hv_nmos and 4.5 mV um / sqrt(WL) for sg13_hv_pmos, and 0.5 percent um / sqrt(WL) of mobility for the NMOS).

===============================================================  ===================  ===================
source                                                           tt, first circuit    sf, present
===============================================================  ===================  ===================
OTA1 input offset (0.23 mV, now 0.145 mV)                        2.4 mV               3.2 mV
OTA2 input offset (0.23 mV, now 0.157 mV)                        0.8 mV               1.1 mV
cells, 16 devices of 380 um2, VT and mobility                    1.7 mV               about 1.9 mV
sinks, 16 units                                                  5.7 mV               1.7 mV
**sum of squares**                                               **6.5 mV**           **4.2 mV**
measured, 30 samples (``offset --corner C --samples 30``)        6.6 mV               4.61 mV
===============================================================  ===================  ===================

The present column was run on the ten-finger cells with the present sinks and OTAs. The thirteen-finger cells have 494 um2 a device, so their share falls a little, and the sign-off run holds the row with 30 samples at every corner. A cell device's VT error moves its current by K U0 (triode device) or K (U0 - VT)/n (diode device), 1.8 g in all for one cell side at tt, which puts a cell side at 1.5 sigma VT at the output. The sf entry scales the tt figure by the summing-node gain.

An OTA's input offset is now mostly its first-stage loads. The two 400 um2 load stacks differ by 0.49 mV sigma, which the ratio of load to pair transconductance (14.7 to 54 uS at sf) brings to 0.13 mV at the input, against 0.056 mV from OTA1's 12800 um2 pair and 0.083 mV from OTA2's 5800 um2 pair. The gain from OTA1's input doubles at sf for the reason given under Noise.

A sink unit's VT error was estimated at tt from about 100 kOhm of degeneration and 14 kOhm of 1/gm (4.3 nA for 0.5 mV). At sf the units are out of saturation, and a copy of the netlist with 1 mV added on one unit's gate moved the output by 1.24 mV on the first circuit and 1.36 mV on the present one. The present unit's 800 um2 device has 0.25 mV sigma VT (0.34 mV at the output), and its twelve 40 um2 triode fingers add about 0.03 percent of current error (0.26 mV at the output), so the 16 units give 1.7 mV.

The first circuit's sign-off run gave 9.14 mV at sf, -40 C, 3.0 V. Its sources by the same estimate add only to 6.8 mV (OTA1 5.4, OTA2 1.8, cells 1.9, sinks 3.2 mV), so about 6 mV of that run is not accounted for by these entries. The present netlist measures 4.61 mV against its estimate of 4.2 mV.

Tuning loops
------------

The tuning block holds two loops of its own. The replica regulation loop holds RT at VCM: the error amplifier (xma1 and xma2 with the mirror xml1, xml2) drives the gate line VPR of mr, which feeds the replica cell, and of mk and mq, which copy its current into the sink master and the OTA load pulls. The summing-level follower (mf, mb, ms) holds VSREF at the 5/14 tap of VDD. The second review of the release (item E2) found the regulation loop near oscillation, and no bench measured either loop.

Break points
~~~~~~~~~~~~

The stability bench opens both loops in place in the trimmed filter with the extracted core, by the double injection that it already uses for the OTA loops, and prints ``pm_replica_deg`` and ``pm_vsref_deg`` with their crossings (``fu_*_khz``) and 1 Hz loop gains (``loop_*_1hz_db``) at the corner's own temperature and at each end of the range that the corner is not at, on the corner's supply and passives with the trimmed code held. Every corner therefore gives both -40 C and 85 C, and tt 27 C as well. The tuning block has three pairs of loop ports, which ``lpfbody`` passes out and ``lpf`` joins, as it joins the OTAs' X and Y ports:

==========  =============================================  ==================================================
pair        driving side                                   loaded side
==========  =============================================  ==================================================
VPA, VPR    the error amplifier's output                   the gate line of mr, mk, mq and the Miller network
RT, RS      mr's drain, the replica cell, the RT wire      the error amplifier's sense gate (xma1)
FX, FG      the follower's folding node (mf, mb, cf, Cc)   the gate of its sink ms
==========  =============================================  ==================================================

The replica loop is judged at VPR, because every return path of the regulation passes there: through mr, RT and the sense gate, and also into the amplifier's other input through VCM, which the stack moves with VSREF (the replica current flows into VSREF) and which the load pulls move through the OTAs and VG. A break at the sense gate leaves that second path closed behind it. At ff, 85 C its return ratio there is 41 dB at -180 deg at 1 Hz, against 72 dB at 0 deg at VPR (``loopcheck --corner ff``, with a plain break that agrees), and holding VCM or VSREF with 1 F brings it back to 72 dB at 0 deg, so there the path through VCM outweighs the sense gate's, and a margin at the sense gate is no margin of the loop. On the released compensation the same return ratio has a resonance near 30 kHz at ss, -40 C, which goes away when VCM, VG or the load-pull lines IL1 and IL2 are held. The follower's every return path passes through ms's gate. Both sides of each break keep their own loads.

The loop check bench (``benches/loopcheck.sp``, no row) holds the double injection against a plain break at a gate: 1e12 H from the driving side keeps the operating point and opens the loop, 1 F couples the AC source onto the gate, and the driving side gets the gate's capacitance (``cgg`` at the operating point) in its place. At ss, -40 C (``loopcheck --corner ss``) on the present netlist the two agree within 0.07 dB and 0.93 deg up to 10 MHz at the sense gate (98.65 against 98.70 deg of margin) and within 0.18 dB and 0.57 deg at ms's gate (81.93 against 82.04 deg); the double injection at VPR gives 99.19 deg there.

Compensation
~~~~~~~~~~~~

On the released netlist the regulation loop had 70 to 75 dB of loop gain and crossed at 0.63 to 1.0 MHz with 8.8 to 17.3 deg of margin: the 1.35 pF from VPR to VDD was its dominant pole, and RT's 0.66 MOhm put the second pole inside the crossing. The follower had 53 to 90 dB and two poles of its own at a few kHz (FX at about 100 MOhm and VSREF), and crossed at 1.3 to 2.1 MHz with 1.6 to 3.3 deg, except at ff, 85 C (50.8 deg, where its loop gain is 53 dB).

The regulation loop now has a Miller capacitor of 2 pF with a nulling resistor of 180 kOhm (rppd) from VPR to RT across mr, and the capacitor to VDD is gone. Cc makes the amplifier's output the dominant pole and splits RT's pole away, and the resistor, above 1/gm of mr (about 65 kOhm), puts Cc's zero in the left half plane near 0.7 MHz. The follower has 3 pF from FX to VSREF, Miller across ms: FX becomes the dominant pole, and above mf's zero at gm/Cc (about 0.3 MHz) FX follows VSREF, ms acts as a diode on VSREF and the loop falls on a single pole to its crossing. Neither change draws current or moves a DC level. The choices were run on copies of the netlist over all eleven corner and temperature points, with ideal capacitors and resistors (least margin of the replica loop at VPR, and of the follower):

=====================================================  ===============  ===============
change                                                 replica (least)  follower (least)
=====================================================  ===============  ===============
released netlist                                       8.8 deg          1.6 deg
a quarter of the tail current and 5.4 pF to VDD        50.6 deg (ss,    not run
                                                       -40 C only)
Cc 2 pF, 100 kOhm, 1.35 pF to VDD kept; follower 3 pF  56.6 deg         72.4 deg
Cc 2 pF, 100 kOhm, no cap to VDD; follower 3 pF        64.6 deg         72.6 deg
and follower 2 pF                                      64.7 deg         63.5 deg
Cc 2 pF, 150 kOhm; follower 3 pF                       72.5 deg         72.6 deg
Cc 2 pF, 220 kOhm; follower 3 pF                       83.3 deg         72.5 deg
Cc 3 pF, 150 kOhm; follower 3 pF                       75.4 deg         72.7 deg
=====================================================  ===============  ===============

A lower gain-bandwidth (a quarter of the tail current) needs a dominant capacitance four times larger for the same crossing, and the capacitor to VDD only loads VPR and holds RT's split pole down. With 220 kOhm the loop gain runs flat a few dB under 0 dB above the crossing at ss, -40 C, so the resistor is 180 kOhm of rppd, whose spread over corners and temperature is within 10 percent where rhigh's is a factor of two. The new capacitors hold 2000 and 1332 um2 of cap_cmim, and the 900 um2 of the old one go, so the macro grows by 0.003 mm2 (``make area``: 1.019 mm2, from 1.016 mm2).

``stability`` at the five corners, pm_replica / pm_vsref (crossing in kHz), before and after the change:

======  ======  ==========================  ==========================
corner  temp    before                      after
======  ======  ==========================  ==========================
tt      27 C    13.3 (785) / 2.1 (1787)     85.3 (260) / 75.3 (754)
tt      -40 C   11.3 (985) / 1.6 (2074)     93.1 (320) / 78.0 (926)
tt      85 C    14.9 (654) / 2.7 (1565)     79.7 (221) / 73.4 (634)
ss      -40 C   13.9 (952) / 2.9 (2018)     99.2 (311) / 82.0 (941)
ss      85 C    15.7 (631) / 3.3 (1476)     82.9 (211) / 75.8 (607)
ff      85 C    12.0 (666) / 50.8 (1273)    73.1 (241) / 76.9 (619)
ff      -40 C   8.8 (1010) / 1.6 (2100)     86.1 (340) / 75.0 (897)
sf      -40 C   8.8 (1013) / 1.6 (2085)     87.0 (348) / 75.7 (887)
sf      85 C    12.6 (673) / 2.1 (1577)     74.3 (244) / 70.2 (612)
fs      85 C    17.3 (629) / 2.9 (1530)     84.1 (208) / 75.6 (636)
fs      -40 C   14.1 (947) / 2.0 (2033)     98.8 (309) / 80.1 (936)
======  ======  ==========================  ==========================

The least margins are 73.1 deg (replica, ff, 85 C) and 70.2 deg (follower, sf, 85 C). Margins above 90 deg come from the resistor's left-half-plane zero near the crossing; the gain margin of the replica loop is about 23 dB at ss, -40 C and at ff, 85 C, where the follower's phase does not reach -180 deg below 100 MHz. The OTA loops' margins (within 0.02 deg), start-up (0.19 to 0.26 ms, fs the longest at 0.264 ms before and after), idd at tt (57.89 uA) and the drift bench at ss (1.566 kHz and 0.028 V of VG room at 85 C, 3.0 V) are unchanged. ``noise --corner ss`` gives 39.615 uVrms at 85 C, cap bcs, against 39.595 uVrms on the released netlist in the same run (39.52 uVrms at -40 C in both); the 0.02 uVrms were not traced further, and 0.385 uVrms of room is left. At the six crossings of ``benches/crossings/crossings.toml`` the stability bench gives at least 72.7 deg (replica) and 69.1 deg (follower), both at ff, 85 C, 3.0 V, passives bcs.

Runs: ``stability --corner tt,ss,ff,sf,fs`` before and after, ``loopcheck --corner ss``, ``startup --corner tt,ss,ff,sf,fs`` before and after, ``drift --corner ss``, ``supply --corner tt``, ``noise --corner ss`` before and after, ``area``, and ``signoff sim benches/crossings/crossings.toml stability`` at the six crossings.

Response shape
--------------

The shape bench (``benches/shape.sp``) trims the filter, sweeps it from 10 Hz to 1 MHz and compares it with an ideal second-order Butterworth that has the same -3.01 dB point. It prints the largest deviation up to twice the corner, the peaking and the highest level from twenty times the corner (where the ideal response is 52 dB down) to 1 MHz, all relative to the 10 Hz gain.

======  ======================  ==========  =================
corner  deviation to 2 f0       peaking     highest stopband
======  ======================  ==========  =================
tt      0.62 dB                 0.050 dB    -49.0 dB
ss      0.99 dB                 0.114 dB    -51.3 dB
ff      0.47 dB                 0.030 dB    -45.8 dB
sf      0.81 dB                 0.078 dB    -51.1 dB
fs      0.83 dB                 0.085 dB    -48.9 dB
======  ======================  ==========  =================

Run: ``shape --corner tt,ss,ff,sf,fs`` on the present netlist with the drawn core extracted (``make plots``, which also draws ``doc/response.png``). The response falls faster than the ideal between the corner and about four times the corner, and its small peaking shows a Q a little above 0.707. Both follow from the integrators' excess phase, which is largest at the slow, cold corner. Above the OTAs' unity-gain frequencies (about 200 kHz) the integrators no longer hold their summing nodes, and the input reaches the outputs through the cells and the integrating capacitors directly. The response therefore stops falling near -46 to -51 dB between about 100 and 450 kHz, where the ideal filter is below -80 dB. A larger output-stage current would lower that floor, but the supply row leaves no room for it, so no size was changed. The stopband level is not a row of the specification, and the figures above are recorded for the integrator of the macro.

Model
-----

``pearl_trim/model.py`` computes the trimmed biquad from its parts, and ``benches/model_bench.py`` (the model bench) gives it its parameters from short block runs at the sign-off corner, then holds its corner against the transistors' at the same code. The model reads its parameters from the file that the bench writes (``model_parameters.json`` in the run folder), and refuses a file with a missing section, a value that is not a finite number, a code outside 0 to 31 or a noise list out of step.

Equations
~~~~~~~~~

A cell device with its body on its source is taken in strong inversion with a slope factor n, I = K/(2n) ((VG - VT)^2 - (VG - VT - n VD)^2), the source-referred form of the EKV model (C. C. Enz, F. Krummenacher, E. A. Vittoz, "An analytical MOS transistor model valid in all regions of operation and dedicated to low-voltage and low-current applications", 1995). The cell of "Voltage-controlled linear resistor" (section 1, equations (1) to (3)) then carries

   I = K ((Ub - VT) U - n U^2 / 2) + K / (2n) (U - VT)^2

with U the signal node's drop and Ub the triode gate's level, both above the summing node. With n = 1 the square terms cancel and g = K (Ub - 2 VT), the document's equation for R. With n above 1 they cancel only in the differential pair, and the conductance is

   g = dI/dU = K ((U - VT)/n + Ub - VT - n U).

Seen from the summing node with VG held, a cell conducts g + K U. The replica stack's level follows from one square law for each of its two levels, Ub = 2 VT + sqrt(2 n I / (2 K)) + sqrt(2 n I / (6 K)) for its two top and six bottom devices.

The biquad is solved as a differential half circuit at each frequency. Summing node 1 takes R1 from the input, RQ from -V1 and R3 from -OUT, summing node 2 takes R2 from V1, each summing node also carries its cells' and sinks' own conductance to AC ground, and each integrating capacitor ties a summing node to the other side's output. Each OTA gives its output as A(s) times its summing node, with A(s) = A0 / ((1 + s/p1)(1 + s/p2)) and p1 = 2 pi fu / A0. With ideal OTAs this is the Tow-Thomas biquad of the architecture (Anti-alias filter macro: architecture, section Design), with f0 = sqrt(g2 g3 / (C1 C2)) / 2 pi, Q = 2 pi f0 C1 / gq and a DC gain of g1/g3. The corner is the -3.01 dB point below the 10 Hz gain, as ``benches/corner.inc`` measures it.

The input-referred noise density is the sum, in power, of each summing node's differential noise current and each OTA's input-referred noise voltage, each taken through its own transfer to the output and divided by the input's, and integrated from 10 Hz to 2 kHz. The offset gains are the same transfers at DC. The THD record integrates the half circuit in time with ideal OTAs, C1 dV1/dt = f1(u) - f1(V1) - f1(OUT) and C2 dOUT/dt = f2(V1), where f is the odd part of the swept cell current about rest, (I(U0 + v) - I(U0 - v))/2, because the pair's even part does not reach the differential output.

Block runs
~~~~~~~~~~

The model bench first runs the drift deck (trim at 27 C and 3.3 V, then the corner at the sign-off corner's own temperature and supply) and takes from it the held code, the transistors' corner and its whole operating point, which seeds the block decks. Each block deck under ``benches/model/`` then runs at the same corner.

=============  ===================================================================  ======================================
deck           what it holds                                                        parameters
=============  ===================================================================  ======================================
levels.sp      bias, tuning block and core at the held code, with the OTA outputs   VG, VCM, inputs, summing levels, stack
               and the driver held at VCM by sources, as their common-mode loops     current, each summing node's
               hold them; a differential test current at each summing node           conductance and noise current density
cells.sp       the core with every port held, the R1 cell's current swept over      K, VT and n by least squares on dI/dU
               0.1 V of drop and of gate level around the held code's levels
caps.sp        the integrating capacitors at their designed sizes                   C1, C2 at the corner's cap_cmim end
ota.sp         each OTA in its integrator, its summing node's conductance at its    A0, fu and p2 by a fit up to 40 kHz,
               input, its feedback and the cell that it feeds at its output          input-referred noise density
=============  ===================================================================  ======================================

The capacitors come from their designed sizes (``C1_SIDE_UM`` and ``C2_SIDE_UM`` in the model), not from the netlist, so a netlist that departs from the design moves the transistors' corner but not the model's. The sinks' conductance is the summing node's measured conductance less the cells' own from the fitted K, VT and n.

Agreement
~~~~~~~~~

The row ``model`` holds the model's corner within 3 percent of the transistors' at every corner. From the model bench in the sign-off run of the spec rows on the present netlist, drawn core extracted:

======  ====  ==============  ==========  ============  ===========  ====================
corner  code  transistors     model       error         ideal OTAs   sinks, node 1
======  ====  ==============  ==========  ============  ===========  ====================
tt      13    2.0042 kHz      2.0088 kHz  +0.23 %       2.0196 kHz   5.2 uS
ss      29    1.9721 kHz      1.9803 kHz  +0.41 %       2.0409 kHz   34.7 uS
ff      2     1.8802 kHz      1.8835 kHz  +0.17 %       1.8829 kHz   about 0
sf      7     2.2209 kHz      2.2376 kHz  +0.75 %       2.2947 kHz   30.4 uS
fs      18    1.7823 kHz      1.7797 kHz  -0.15 %       1.7994 kHz   10.3 uS
======  ====  ==============  ==========  ============  ===========  ====================

Each figure is at the corner's own temperature and supply, with the code trimmed at 27 C and 3.3 V, so the corners other than tt show the drift. Against ideal OTAs, the finite OTAs move the corner by -0.14 to -3.4 percent, most at the cold corners, where the summing nodes' conductance that the OTAs must hold is largest because of the sinks. The cell fit misses the swept slope by 0.1 to 0.9 percent rms over its span. The stack equation is 43 to 67 mV above the measured stack level, because its devices leave strong inversion at the bottom, so the model takes VG from the levels run and uses the equation only to explain it.

At tt the model's offset gains are 8.72 from OTA1's input, 2.90 from OTA2's and 0.331 mV per nA at either summing node, against 8.79, 2.95 and 0.331 mV per nA from the sensitivity bench (``sensitivity --corner tt``, the transistors). The older figures of 10.4 and 3.5 in the section Output offset were run on an earlier netlist.

The planted fault ``tests/faults/c2_length_slip.patch`` draws C2 at 436.1 um instead of 476.1 um. The trim then picks another code at the transistors, and the model, which keeps C2 as designed, misses their corner by -7.5 percent at tt and -7.7 percent at ff (``model --corner tt,ff`` on a patched copy), so the model row catches it.

Records
~~~~~~~

``make records`` runs the records bench (``benches/model_records.py``), which repeats the model bench's block runs and adds three records: the levels at every code from a levels run of its own at each code, seeded with the held code's operating point and the DAC's nodes set for that code, with the model's corner at each, THD against amplitude and frequency from the time-domain half circuit on the R1 cell's swept curve at each summing node's levels (0.35 V about rest, 5 mV steps), and the input noise spectrum with each source's share. It runs at each corner's own conditions, at 27 C and 3.3 V (the trim's) and at -40 C, and ``benches/collect_records.py`` gathers the tables into ``build/records/``. The figures below are from one ``make records`` on the present netlist, drawn core extracted. None of them is a row. That run loaded each OTA's output with the RQ cell's conductance at the OTA's own summing level. The OTA deck now loads it with the cell that it really feeds (R2 or R3) at that cell's summing level, which moved the model bench's corner by less than 0.01 percent at every corner (``model --corner tt,ss,ff,sf,fs``), so the records were not run again.

THD at 0.8 Vpp differential and 500 Hz, model against transistors:

======  ======================  ==========  ===========  ==========================  ==========  ===========
corner  -40 C, corner's supply  model       transistors  corner's own conditions     model       transistors
======  ======================  ==========  ===========  ==========================  ==========  ===========
tt      3.3 V                   -47.01 dB   -46.85 dB    27 C, 3.3 V                 -53.58 dB   -53.66 dB
ss      3.0 V                   -48.37 dB   -47.99 dB    -40 C, 3.0 V                -48.37 dB   -47.99 dB
ff      3.6 V                   -44.23 dB   -44.20 dB    85 C, 3.6 V                 -55.07 dB   -55.42 dB
sf      3.0 V                   -44.93 dB   -44.60 dB    -40 C, 3.0 V                -44.93 dB   -44.60 dB
fs      3.0 V                   -47.20 dB   -46.88 dB    85 C, 3.0 V                 -60.65 dB   -61.03 dB
======  ======================  ==========  ===========  ==========================  ==========  ===========

The transistors' figures are the thd bench's (``thd --corner tt,ss,ff,sf,fs --at temp=-40,-10,27,55,85`` from ``make plots``, the same values as the sign-off run at -40 and 85 C). The model follows them within 0.4 dB, so the distortion is the cells' own, and the OTAs add little to it at 500 Hz.

At ff, -40 C, 3.6 V, the worst point, THD rises by about 12 dB for each doubling of the amplitude, as a third harmonic does. Of the frequencies run it is worst at 500 Hz, whose third harmonic (1.5 kHz) still lies in the passband, while above it the filter attenuates the harmonics:

=========  ==========  ==========  ==========  ==========  ==========
500 Hz     0.2 Vpp     0.4 Vpp     0.6 Vpp     0.8 Vpp     1.0 Vpp
=========  ==========  ==========  ==========  ==========  ==========
ff, -40 C  -67.85 dB   -55.93 dB   -49.06 dB   -44.23 dB   -40.40 dB
tt, 27 C   -77.56 dB   -65.54 dB   -58.53 dB   -53.58 dB   -49.78 dB
=========  ==========  ==========  ==========  ==========  ==========

=========  ==========  ==========  ==========  ==========  ==========
0.8 Vpp    100 Hz      200 Hz      500 Hz      1 kHz       2 kHz
=========  ==========  ==========  ==========  ==========  ==========
ff, -40 C  -57.20 dB   -51.21 dB   -44.23 dB   -45.84 dB   -54.99 dB
tt, 27 C   -66.08 dB   -60.12 dB   -53.58 dB   -56.87 dB   -62.54 dB
=========  ==========  ==========  ==========  ==========  ==========

At the trim's 27 C and 3.3 V, with each corner's own cap_cmim end, the model's corner against code spans:

======  =========  ==========  ==========  ============  =============  ==========
corner  held code  code 0      code 31     largest step  smallest step  DAC step
======  =========  ==========  ==========  ============  =============  ==========
tt      12         1.651 kHz   2.434 kHz   1.86 %        0.88 %         36.7 nA
ss      29         1.388 kHz   2.037 kHz   1.84 %        0.79 %         36.4 nA
ff      2          1.954 kHz   2.878 kHz   1.82 %        0.89 %         36.8 nA
sf      7          1.784 kHz   2.610 kHz   1.82 %        0.87 %         36.6 nA
fs      18         1.540 kHz   2.290 kHz   1.89 %        0.90 %         36.7 nA
======  =========  ==========  ==========  ============  =============  ==========

So 2.00 kHz lies inside the range at every corner with two codes to spare at either end (ff with cap bcs below, ss with cap wcs above), and a step moves the corner by at most 1.9 percent, against the architecture's 4. The DAC gives 1.37 to 1.38 uA at code 0 and is linear within 0.34 percent of its full scale at 27 C. At 3.0 V its top codes lose current where VG comes near VDD (review fault L1): the current departs from a line by 3.45 percent of full scale at ss, -40 C, 1.84 percent at sf, -40 C and 4.25 percent at fs, 85 C, where the fitted step falls to 27.3 nA. The largest corner step there is still 2.13 percent (ss, -40 C), and the drift row, which carries the loss at the held code, is met. The stack equation sits 47 to 78 mV above the measured stack level at every code and corner, which is why the model takes VG from the levels runs.

The model's input noise from 10 Hz to 2 kHz comes out 1 to 3 percent under the noise bench's where both ran at the same conditions (38.50 against 39.01 uVrms at sf, -40 C, cap bcs, and 36.91 against 37.14 uVrms at ff, 85 C, cap bcs). Its split at sf, -40 C gives the summing nodes' currents (cells and sinks) 74 percent of the noise power (53 at the first, 21 at the second), OTA1 22 percent and OTA2 4 percent. ``build/records/*/CORNER/noise.csv`` holds the spectra with each source's share.

Estimated wire loads
--------------------

Until a block is drawn, its nets carry an estimated wire capacitance to VSS. A net between blocks is taken as 500 um of Metal2 at 0.1 fF/um (area and fringe from the kit's Magic extraction rules, 18 aF/um2 and 35 aF/um per edge, with as much again for coupling), which gives 50 fF on each of them in ``lpfbody``. The integrating capacitors' bottom plates on Metal5 add 7.1 aF/um2 and 27.5 aF/um to substrate, which the kit's cap_cmim model leaves out: 0.85 pF on each OTA1 output and 1.67 pF on each filter output. Every net inside the OTAs and the tuning block carries 20 fF (200 um at the same 0.1 fF/um), and the Miller capacitors' bottom plates add 0.16 pF each in OTA2 and 0.21 pF each in OTA1. The inner nodes of a series stack of fingers are shared diffusion, not wires, and carry none. The drawn core loses its estimated loads, because its extracted netlist carries its own wiring.

Bench run time
--------------

From zero, an operating point of the filter takes dynamic gmin stepping, about 1700 Newton iterations and 7 to 15 s of a core at 27 C (16 s with the shaping generator), and at ss, -40 C, 3.0 V it had not converged after ten minutes. ``benches/nodeset.py`` (``make nodeset``) therefore writes seeds into ``benches/nodeset.inc``: the operating point at code 16 for each process corner at 27 C and 3.3 V, where the trim search runs, solved from zero, and from that point the operating points at -40 and 85 C at 3.0 V, 3.6 V and the corner's own supply, each on the core's schematic and on its extraction. Its ``.if`` blocks pick the process corner by the kit's corner parameter ``sg13g2_hv_nmos_dphibo`` and the conditions by the supply and by ``nodeset_temp``, which the trim search sets to the run's temperature before it hands over, while ``nodeset_trim`` selects the 27 C points during the search; the nodes of the trim DAC follow the trim bits ``trim_b0`` to ``trim_b4`` of ``benches/fixture.inc``. The trim search sets each code with ``alterparam`` and ``reset``, so Newton starts from that code's seed and converges in 15 to 30 iterations; the last reset brings back the corner's own temperature, supply and seed. A reset and operating point take about 3.5 s with mismatch, and an offset sample with its trim search about 23 s of one core. ``make nodeset`` took 3.7 minutes. A stale file slowed the whole sign-off run past two hours (``doc/failures.rst``), so the seeds are regenerated after every netlist change. The search starts at the code that each process corner's nominal die picks (``trim_start`` in ``benches/fixture.inc``), with a first slope of 0.11 dB a code, so an offset sample's search takes two or three steps instead of four and picks the same code (``offset --corner ss``: the same 3.323 mV sigma, 505 s of run time for the 30 samples against 941 s).

The in-deck trim search brackets -3.01 dB between two neighbouring codes and steps by the gain slope seen so far, which takes three to five AC analyses. The trim bench measures all 32 codes with each cap_cmim end, runs the in-deck search beside them, and requires that its pick and every gain it read agree with the table and with ``pearl_trim.trim``. It runs the two capacitor ends in parallel and the 32 codes of each in two runs of sixteen side by side; ``trim --corner ss`` took 1.5 minutes of wall time and 6 CPU minutes, about 3.5 s a code (reset and operating point), against about 3.5 minutes with gmin stepping on every code.

The stability bench measures the tuning block's loops at both ends of the temperature range, seeded at each, and ``stability --corner ss`` takes 80 s. The start-up bench runs three ramps of 2.5 ms with steps of at most 2 us and six operating points for the code span, about 5.5 minutes at one corner. Steps of 5 us took 4.4 minutes at sf with the same settling times within 0.4 us, but stopped at ss, -40 C with the time step too small at the shaping core's pnp as it turned on, so the 2 us steps stay. The model bench takes about 40 s at one corner (``model --corner ff``: 41 s), most of it the drift deck's trim. In the sign-off run of the spec rows on this netlist (``signoff run signoff/lpf.toml --only spec``) the rows took 36.5 minutes of wall time on 8 cores: the trim and drift benches in the first 15 minutes, the 150 offset samples in the next 10, and the start-up and shaper benches last. This is over the 30-minute aim; it was run before the search's start above and before the generator's own start-up transient left the shaper bench (``make shaper`` runs it). With both, ``.ci/run`` on a clean clone took 31.6 minutes (1898 s and 209 CPU minutes; the filter's spec rows 1584 s, its planted faults 266 s), the model bench's block decks still stepping gmin at the cold and fast corners (``doc/failures.rst``, Model seeds from the trim's conditions), which was fixed after it. On a clean clone of commit 302c703, with that fix, ``.ci/run`` took 28.9 minutes (1727 s for ``make test`` and 198 CPU minutes; the filter's spec rows 1540 s, its planted faults 142 s), within the aim.

With OTA1 extracted the filter holds about 1800 devices instead of 1145, and every ``reset`` of a search sets all of them up again. On the netlist with the common-centroid core (about 2500 devices) a ``supply`` run at tt took 38 s on one core: 5 s to load, about 4 s for each of the search's two resets and 4 s for each operating point and AC analysis, and 7 s for the transient. The start-up bench at ss took 12.7 minutes on that netlist. KLU did not shorten it (section Sparse solver kept in ``doc/failures.rst``), and the nodesets do not cost load time (the same 5 s without them). ``make nodeset`` took 10.5 minutes with both blocks extracted. ``.ci/run`` on a clean clone of commit 406ba4e, with the mirror-symmetric core and the extracted OTA1, took 53.7 minutes (3221 s for ``make test``): the filter's spec rows 2786 s, its planted faults 246 s, and the rarray and ota1 configurations about 3 minutes together. That is over the 30-minute aim.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings of the specification's ranges that no sign-off corner reaches: the cell-pair bench for the drawn core (extracted), the drift bench for the tuning block and the bias (trim at 27 C and 3.3 V, then the corner and VG room at the crossing), the stability bench for the tuning block's two loops (section Tuning loops), and the OTA loop bench with model loads for each OTA block. The corners are in ``benches/crossings/crossings.toml`` and in the OTA bench's own table.

=========================================  ===========  ==========  ========  ================  ================
crossing                                   cell THD     corner      VG room   ota PM dm / cm    ota1 PM dm / cm
=========================================  ===========  ==========  ========  ================  ================
ss, -40 C, 3.0 V, passives bcs             -47.7 dB     1.986 kHz   0.214 V   68.9 / 69.5 deg   69.4 / 71.1 deg
ff, 85 C, 3.6 V, passives wcs              -56.8 dB     1.849 kHz   0.642 V   77.0 / 73.2 deg   73.1 / 76.5 deg
ff, 85 C, 3.0 V, passives bcs              -56.8 dB     1.867 kHz   0.382 V   64.5 / 69.8 deg   58.4 / 73.5 deg
ff, -40 C, 3.0 V, passives bcs             -44.5 dB     2.094 kHz   0.467 V   69.5 / 69.0 deg   66.2 / 73.1 deg
tt, 27 C, 3.3 V, passives bcs              -53.0 dB     1.999 kHz   0.519 V   66.1 / 69.9 deg   61.1 / 73.6 deg
tt, 27 C, 3.3 V, passives wcs              -53.0 dB     2.002 kHz   0.326 V   80.3 / 73.4 deg   77.6 / 76.8 deg
=========================================  ===========  ==========  ========  ================  ================

The DAC's shaping is smallest at res wcs, and the lowest codes come with cap bcs, so the cold, fast crossings with the resistors opposite to the capacitors also run the filter's thd bench, with ff, -40 C, 3.0 V, passives bcs beside them (``make crossings``, drift, thd and stability benches, extracted core):

=========================================  ===========  ==========  ========  ====================
crossing                                   filter THD   corner      VG room   replica / follower PM
=========================================  ===========  ==========  ========  ====================
ff, -40 C, 3.0 V, passives bcs             -46.69 dB    2.434 kHz   0.360 V   72.6 / 69.0 deg
ff, -40 C, 3.6 V, res wcs, cap bcs         -46.80 dB    2.434 kHz   0.808 V   78.5 / 76.7 deg
sf, -40 C, 3.0 V, res wcs, cap bcs         -46.28 dB    2.176 kHz   0.217 V   79.6 / 70.6 deg
=========================================  ===========  ==========  ========  ====================

Every block works at every crossing. The cell pair misses the THD limit of -46 dB at ff, -40 C and 3.0 V, because its bench holds the stack current flat over temperature as the DAC did before its shaping, and that case stands in the pending list; the filter meets it there. The cell-pair bench does not depend on the supply or on the capacitors, so its ff figures at 85 C agree. The OTA loop bench takes each corner's summing and common-mode levels from its own table, not from the filter. The table is from ``make crossings`` on the netlist with OTA1's 4 uA tail and 40 pF Miller capacitors, run once, outside CI.
