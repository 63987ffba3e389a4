Design
======

pearl-trim is a fully differential MOSFET-C Tow-Thomas biquad on sg13_hv devices. The first integrator (OTA1, C1 = 170 pF) is lossy through the RQ cells and the second (OTA2, C2 = 340 pF) is lossless. All four resistors R1, RQ, R2 and R3 are the same linear resistor cell, so Q = sqrt(C1/C2) = 0.707 and the DC gain is R3/R1 = 0 dB. A cell is a diode-connected device and a triode device of equal size between a signal node and a summing node, both with their bodies on their sources in an isolated p-well. Its conductance is g = K((U0 - VT)/n + Ub - VT - n U0), with U0 the cell's resting drop and Ub = VG - VS the triode gate's level above the summing node.

The tuning block sets VG from a replica stack of cell devices fed by the 5-bit DAC, so one code picked at test sets R and the corner. The summing level VSREF comes from a flipped voltage follower on a 5/14 tap of VDD. A replica cell from a regulated copy of VCM to VSREF gives the current of one cell, which is mirrored into the summing-node sinks and into the OTAs' output loads.

Every figure below is a schematic simulation (``signoff sim signoff/lpf.toml BENCH --corner C``, run on this netlist) or a table from ``tables/gmid.py``. Nothing here comes from an extracted layout, because the core is not drawn yet.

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

``layout/pwell_nmos.py`` draws one sg13_hv_nmos (2/10) in a p-well on nBuLay with an n-well ring at VDD, and ``layout/pwell_check.sh`` (``make pwell``) runs KLayout DRC, Magic extraction and netgen. The last run gave no DRC error in the main and the extra rule decks, an extracted device ``sg13_hv_nmos w=2u l=10u`` whose body is the well net, and "Circuits match uniquely" against ``layout/pwell_nmos.spice``. The cells, the replica stack and the replica cells therefore have their bodies on their own sources, as the architecture intends, and the body-on-VSS cost (0.11 V more VT on the upper stack device and the drift of R7) does not arise.

Operating levels
----------------

The levels are read by ``benches/levels.inc`` at the code that the production trim picks at 27 C and 3.3 V. The design point is ss, -40 C, 3.0 V with passives wcs, printed by the drift bench at the ss corner.

==============================  ===========================  ===============================
node                            tt, 27 C, 3.3 V, code 13     ss, -40 C, 3.0 V, wcs, code 28
==============================  ===========================  ===============================
VG (all triode gates)           2.569 V                      2.675 V
VSREF                           0.345 V                      0.191 V
summing node S1P                0.386 V                      0.349 V
VCM                             1.319 V                      1.294 V
cell drop U0 (VCM - S1P)        0.933 V                      0.945 V
Ub (VG - S1P)                   2.183 V                      2.326 V
VDD - 0.1 V - VG                0.631 V                      0.225 V
==============================  ===========================  ===============================

Runs: ``function --corner tt`` and ``drift --corner ss`` (temp -40, vdd 3.0).

With these levels the cell's lower region edge (U0 - 0.2 V against VT) leaves 0.17 V at tt and 0.09 V at the design point. The upper edge ((Ub - VT)/n against U0 + 0.2 V) leaves 0.10 V at tt and 0.13 V at the design point.

At the design point the summing node sits 0.16 V above VSREF. The follower's VSREF falls to 0.19 V there, below the 0.35 V that the degenerated sinks need, so the sinks settle the summing node where they can carry the cells' current. The architecture's rule of summing nodes within 5 mV of VSREF is therefore not kept: they are 41 mV apart at tt and 158 mV apart at the design point. The trim absorbs the shift, and the drift bench at ss stays within 1.79 to 2.18 kHz.

VG against VDD - 0.1 V
~~~~~~~~~~~~~~~~~~~~~~

VG stays below VDD - 0.1 V in every run so far. The least room is 0.131 V at ss, 85 C, 3.0 V with code 28 (drift bench at ss). The room at the design point itself is 0.225 V.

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

The architecture's 51 uA assumed 31 uA of cell current through the OTA outputs. The cells carry 5.0 uA each at their 0.93 V drop, so the outputs carry 30.2 uA of cell current, and the floors and first stages are a little above plan.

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

The present sizes are: OTA1's input pair 2560/5 (12800 um2 each, in its own block ``ota1``), OTA2's 1570/3.7 (5800 um2), each sink unit a 40/20 device (800 um2) over twelve 4/10 triode fingers (1/30, 480 um2, the same ratio and drop as before) and each CMFB input device two 0.5/10 in series. Over the corners the present netlist gives:

======  ==================================  ==================================
corner  -40 C                               85 C
======  ==================================  ==================================
tt      38.5 uVrms (cells 598, sinks 601)   36.7 uVrms (cells 493, sinks 611)
ss      39.8 uVrms (cells 521, sinks 444)   39.2 uVrms (cells 442, sinks 469)
ff      42.5 uVrms (cells 660, sinks 978)   39.5 uVrms (cells 530, sinks 860)
sf      45.5 uVrms (cells 722, sinks 688)   42.0 uVrms (cells 562, sinks 659)
fs      38.2 uVrms (cells 519, sinks 501)   36.6 uVrms (cells 438, sinks 513)
======  ==================================  ==================================

Runs: ``noise --corner C`` at each corner. The row is missed at sf at both temperatures and at ff at -40 C, and stays open.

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
=======================================================  ==========  ==============================================================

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

A cell device's VT error moves its current by K U0 (triode device) or K (U0 - VT)/n (diode device), 1.8 g in all for one cell side at tt, which puts a cell side at 1.5 sigma VT at the output. The sf entry scales the tt figure by the summing-node gain.

An OTA's input offset is now mostly its first-stage loads. The two 400 um2 load stacks differ by 0.49 mV sigma, which the ratio of load to pair transconductance (14.7 to 54 uS at sf) brings to 0.13 mV at the input, against 0.056 mV from OTA1's 12800 um2 pair and 0.083 mV from OTA2's 5800 um2 pair. The gain from OTA1's input doubles at sf for the reason given under Noise.

A sink unit's VT error was estimated at tt from about 100 kOhm of degeneration and 14 kOhm of 1/gm (4.3 nA for 0.5 mV). At sf the units are out of saturation, and a copy of the netlist with 1 mV added on one unit's gate moved the output by 1.24 mV on the first circuit and 1.36 mV on the present one. The present unit's 800 um2 device has 0.25 mV sigma VT (0.34 mV at the output), and its twelve 40 um2 triode fingers add about 0.03 percent of current error (0.26 mV at the output), so the 16 units give 1.7 mV.

The first circuit's sign-off run gave 9.14 mV at sf, -40 C, 3.0 V. Its sources by the same estimate add only to 6.8 mV (OTA1 5.4, OTA2 1.8, cells 1.9, sinks 3.2 mV), so about 6 mV of that run is not accounted for by these entries. The present netlist measures 4.61 mV against its estimate of 4.2 mV.
