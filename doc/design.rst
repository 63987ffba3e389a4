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
node                            tt, 27 C, 3.3 V, code 13     ss, -40 C, 3.0 V, wcs, code 30
==============================  ===========================  ===============================
VG (all triode gates)           2.781 V                      2.853 V
VSREF                           0.346 V                      0.191 V
summing node S1P                0.387 V                      0.339 V
VCM                             1.401 V                      1.362 V
cell drop U0 (VCM - S1P)        1.013 V                      1.023 V
Ub (VG - S1P)                   2.394 V                      2.514 V
VDD - 0.1 V - VG                0.419 V                      0.047 V
==============================  ===========================  ===============================

Runs: ``function --corner tt`` and ``drift --corner ss`` (temp -40, vdd 3.0).

With these levels the cell's lower region edge (U0 - 0.2 V against VT) leaves 0.25 V at tt and 0.17 V at the design point. The upper edge ((Ub - VT)/n against U0 + 0.2 V) leaves 0.18 V at tt and 0.20 V at the design point. The narrowest window is at ff, -40 C (section Linearity revision).

At the design point the summing node sits 0.15 V above VSREF. The follower's VSREF falls to 0.19 V there, below the 0.35 V that the degenerated sinks need, so the sinks settle the summing node where they can carry the cells' current. The architecture's rule of summing nodes within 5 mV of VSREF is therefore not kept: they are 42 mV apart at tt and 149 mV apart at the design point. The trim absorbs the shift, and the drift bench at ss stays within 1.56 to 2.24 kHz.

VG against VDD - 0.1 V
~~~~~~~~~~~~~~~~~~~~~~

VG stays below VDD - 0.1 V in every run so far. The least room is 0.026 V at ss, 85 C, 3.0 V with code 30 (drift bench at ss). The room at the design point itself is 0.047 V. Both ends of the temperature range at ss and 3.0 V are now within 50 mV of the limit, because the cells were lengthened until the room was spent on linearity.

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

The architecture's 51 uA assumed 31 uA of cell current through the OTA outputs. The cells carry 5.0 uA each at their 0.93 V drop, so the outputs carry 30.2 uA of cell current, and the floors and first stages are a little above plan. The split is for the ten-finger cells. With thirteen fingers (section Linearity revision) the supply bench gives 57.3 uA, and each input pin takes 4.91 uA.

Noise at ff, 85 C, cap bcs, code held
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench at the ff corner (85 C, 3.6 V, passives bcs, code 3 trimmed at 27 C and 3.3 V) gives 48.4 uVrms input-referred from 10 Hz to 2 kHz against the limit of 40 uVrms. ``benches/noise_split.py`` splits it by block from the same run:

==========================  ===============  ==============
source                      share of power   uVrms
==========================  ===============  ==============
sink devices (20/10)        40.8 %           30.9
sink degeneration           23.2 %           23.3
signal cells                22.7 %           23.0
OTA1 input pair             9.3 %            14.7
OTA1 other devices          2.5 %            7.7
OTA2 input pair             1.2 %            5.4
OTA2 other devices          0.3 %            2.8
==========================  ===============  ==============

About 46 percent of the sink devices' own noise is flicker noise and the rest thermal. At tt the same bench gives 45.1 uVrms, and the whole sign-off run gives 43.4 (fs) to 56.7 uVrms (sf, -40 C, passives bcs), with 50.6 uVrms at ss, so both cold corners are worse than the budget's hot corner. At ff the budget does not close by 8.4 uVrms (21 percent), which is 32 percent of the noise power. Halving the sinks' noise would need about twice their degeneration drop, which the slow, cold corner cannot give, since the summing node there already sits 0.16 V above VSREF and the cells' lower region edge has only 0.09 V left. The present sizes are kept as the balance between the noise row and the THD row at -40 C, and the noise row stands open.

Output offset
~~~~~~~~~~~~~

The sensitivity bench (``sensitivity --corner tt``) inserts test sources between the OTAs and the network of the filter's body (``lpfbody``, the same subcircuit that ``lpf`` uses) and gives the true gains to the differential output: 10.6 from OTA1's input offset (about 10 in the architecture), 3.5 from OTA2's (about 5 in the architecture), and 0.328 mV per nA of error current at either summing node. The device sigmas come from the kit's mismatch model (sigma VT = 7 mV um / sqrt(WL) for sg13_hv_nmos and 4.5 mV um / sqrt(WL) for sg13_hv_pmos, and 0.5 percent um / sqrt(WL) of mobility for the NMOS).

===============================================================  ==========
source                                                           sigma
===============================================================  ==========
OTA1, 0.23 mV at its input                                       2.4 mV
OTA2, 0.23 mV at its input                                       0.8 mV
cells, 16 devices of 380 um2, VT and mobility                    1.7 mV
sinks, 16 units of 20/10 with about 100 kOhm of degeneration           5.7 mV
**sum of squares**                                               **6.5 mV**
measured, 30 samples (``offset --corner tt``)                    6.6 mV
===============================================================  ==========

A cell device's VT error moves its current by K U0 (triode device) or K (U0 - VT)/n (diode device), 1.8 g in all for one cell side at tt, which puts a cell side at 1.5 sigma VT at the output. A sink unit carries about 2.5 uA with 0.27 V across its degeneration at tt (from the operating point in ``benches/nodeset.inc``). Its current moves by its device's VT error over about 100 kOhm of degeneration and 14 kOhm of 1/gm, 4.3 nA for 0.5 mV, so the sinks are the largest share, against 4 mV in the architecture. The row is met at tt with 1.4 mV to spare. It is not yet run at the other corners, where the sinks' smaller degeneration drop at ss and -40 C raises their share.
