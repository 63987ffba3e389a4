Design review
=============

The architecture was reviewed before design by working concrete cases through it, and a second reading of the architecture and the specification found six more cases (C1 to C6). The table keeps each failing case, its severity, the fix or the reason for none, and the run that covers it with its present result. Results are schematic runs of ``signoff sim signoff/lpf.toml BENCH --corner C`` on the present netlist, or of the whole ``signoff run signoff/lpf.toml`` (the sign-off run) where a row says so; on the present netlist that is the clean-clone run of ``.ci/run`` named in the README. Open rows stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - R1
     - A resistive split from both summing nodes to one sink is AC ground for differential signals, so OTA1's noise and offset reach the input with a gain near 30.
     - high
     - One degenerated NMOS sink per summing node, 16 units in all, mirrored from a master fed with the replica current.
     - ``sensitivity``: OTA1 offset gain 10.4 at tt, 21.7 at sf. ``noise`` in the sign-off run of the spec rows: 33.2 to 39.65 uVrms over the corners (met). ``offset`` there: 2.80 to 3.90 mV sigma over the five corners (met).
   * - R2
     - The cell levels ignored n and the body effect, so the triode device saturates at the resting drop and THD is near -29 dB.
     - high
     - Levels from the gm/ID tables with n, U0 between the region edges, cells in isolated p-wells with the body on the source.
     - ``thd`` at tt in the sign-off run: -48.46 dB at -40 C and -61.02 dB at 85 C (met). Level table in ``doc/design.rst``.
   * - R3
     - At ss, -40 C and 3.0 V, VG needs more than 3.0 V.
     - high
     - Isolated p-wells, VSREF from a follower that falls where VT rises, levels set at that corner.
     - ``drift`` at ss in the sign-off run: VG 2.848 V at -40 C and 3.0 V, 0.052 V below VDD - 0.1 V, and 0.029 V below it at 85 C (met). ``make crossings``: VG room at every crossing (design notes, section Crossings).
   * - R4
     - The noise budget was mis-added and fails at the hot corner.
     - high
     - Budget at ff, 85 C, cap bcs with the code held; C2 = 2 C1 with equal cells; R = 330 kOhm.
     - ``noise`` in the sign-off run of the spec rows: 33.2 uVrms (ff, -40 C) to 39.65 uVrms (ss, 85 C, cap bcs) (met). The first circuit gave 43.4 to 56.7 uVrms.
   * - R5
     - A cell conducts about 3.3 g from its summing node, so OTA1's noise and offset gain is about 10.
     - medium
     - OTA1 input pair of 12800 um2 per device (2560/5) in weak inversion, OTA2's of 5800 um2 (1570/3.7).
     - ``sensitivity``: gain 10.4 for OTA1 and 3.5 for OTA2 at tt, 21.7 and 7.2 at sf. ``noise`` at sf, -40 C: OTA1 pair 371 of 2071 uV2.
   * - R6
     - One 0.37/10 cell device gives 27 mV of output offset.
     - high
     - 494 um2 per cell device, thirteen 3.8/10 fingers in series with one gate.
     - ``offset`` in the sign-off run: 3.41 mV sigma at tt and 3.90 mV at sf, the worst (met).
   * - R7
     - With the body on VSS the upper stack device's VT is 0.19 V higher, and the corner rises more than 30 percent at -40 C.
     - high
     - Isolated p-wells make both stack devices equal.
     - ``make pwell``: the isolated p-well device extracts with its well as body and matches. ``drift`` at ss in the sign-off run: 2.234 kHz at -40 C and 3.6 V (met).
   * - R8
     - OTA output loads sized at tt cannot source the cells' current at ss, -40 C, cap wcs.
     - high
     - Second-stage loads mirrored from the replica cell (1:8) plus a 1.6 uA floor.
     - ``function`` over the five corners in the sign-off run: -4.24 to -1.84 dB (met). ``supply`` at tt: 58.67 uA (met).
   * - R9
     - The worst linearity point (ff, cap bcs, -40 C) ran in no bench.
     - medium
     - THD rows at -40 C and 85 C at every corner; ff with cap bcs at -40 C in the crossings.
     - ``thd`` at -40 C in the sign-off run, with the DAC's shaping (E1): -47.42 dB at ff and -46.68 dB at sf, the worst two (met). ``make crossings``: -46.69 dB at ff, -40 C, 3.0 V, passives bcs (met).
   * - R10
     - A stack sized like one cell device needs 1.5 ms to charge the triode gates.
     - medium
     - Two cell devices in parallel on top of the stack, with the DAC's offset current of 1.36 uA.
     - ``startup`` at the five corners in the sign-off run and after the code-span fix (``doc/failures.rst``): 0.21 to 0.61 ms, with IREF present and arriving late at -40 and 85 C (met).
   * - R11
     - The whole sign-off run sits at the 30-minute aim.
     - medium
     - Runs of about a minute a corner; codes set by altering the TRIM sources; a bisection trim search.
     - Benches take 35 to 90 s at tt. The trim bench took 424 s at tt, because every AC analysis after the first fell back to gmin stepping. With seeds for each process corner, code and sign-off corner (``doc/failures.rst``, Operating points in gmin stepping), ``.ci/run`` took 24 minutes of wall time and 179 CPU minutes on 8 cores with the extracted core (met).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - C1
     - A VSREF made from IREF and an absolute resistor moves by 0.12 V with the resistor's spread, which pushes VG above VDD at the cold, slow corner.
     - high
     - VA is a 5/14 tap of VDD made of rhigh segments of one size, so only their ratio counts.
     - Row ``vg_room`` (project's own): VG at most VDD - 0.1 V at every corner, temperature and supply of the drift bench. Least room 0.029 V at ss, 85 C and 3.0 V in the sign-off run of the present netlist (met). The DAC's own headroom is short of it (L1).
   * - C2
     - The worst noise corner, ss at 85 C and 3.0 V with cap bcs, is neither budgeted nor simulated.
     - high
     - The noise bench trims and measures with cap_cmim at both ends at each corner and both temperatures, and prints the worse, so ss at 85 C with cap bcs is run.
     - ``noise`` in the sign-off run: 40.88 uVrms at ss, 85 C, cap bcs, the worst point of the row, before OTA1's tail went to 4 uA (L2), and 39.65 uVrms there on the present netlist (met).
   * - C3
     - Offset runs only at tt, while the sinks match worst at ss and -40 C.
     - medium
     - The offset row runs its 30 samples at every corner, with the sinks at four times their area.
     - ``offset`` at every corner in the sign-off run: 2.80 to 3.90 mV sigma over 30 samples each (met).
   * - C4
     - Breaking the loop at the OTA outputs leaves the CMFB loop closed inside the OTA.
     - high
     - The common-mode probe sits between the sense tap (CMS) and the CMFB amplifier's input (CMI), which keeps its gate load. The output break serves the differential loop only.
     - ``stability`` in the sign-off run: pm_cm_int1 at least 68.4 deg (sf), pm_cm_int2 at least 63.8 deg (sf) (met).
   * - C5
     - The trim row tries each process corner with one capacitor end only.
     - medium
     - The trim bench trims and measures with cap_cmim at both ends at each corner, reports the corner furthest from 2.00 kHz and the largest step between codes.
     - ``trim`` at tt: 2.0041 kHz with bcs (code 7), 2.0028 kHz with wcs (code 21), largest step 0.32 dB. Over the five corners in the sign-off run: 1.984 to 1.994 kHz, the furthest of both capacitor ends at each corner (met).
   * - C6
     - The port table gives the input pin current in the wrong direction and only at typical.
     - medium
     - The datasheet states that the current flows into INP and INN, its largest value over corners, codes and signal, and the largest source resistance.
     - Row ``input_current`` (project's own), from the inputs bench at code 31 over temperature and supply at every corner: 7.47 to 7.68 uA in the sign-off run (met).

Review of the first circuit
---------------------------

The whole first circuit was read from a clean clone's sign-off run on its schematic and from extra runs of the THD bench and a response sweep. Results below are from the present netlist, with the drawn core extracted, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - D1
     - THD is -39.9 dB at ff and -40 C, and every corner misses at -40 C. It is the cells' third harmonic at a window edge, because after trim dU = Ub - 2VT falls as 1/K and the fast, cold corner has the narrowest window.
     - high
     - Thirteen-finger cells and a DAC offset of 1.36 times the reference (``doc/design.rst``, section Linearity revision). The stack tap bought nothing, and a DAC current that rises at cold is worth exactly its VG cost at -40 C. The rest is out of reach within the VG budget at ss, -40 C, 3.0 V.
     - ``thd`` at -40 C in the sign-off run, with the DAC's shaping (E1): tt -48.46 dB, ss -48.02 dB, fs -47.63 dB, ff -47.42 dB and sf -46.68 dB (met). ``cells`` on the extracted core, with the stack current flat over temperature: -44.5 dB at ff, -40 C (open).
   * - D2
     - Noise is 43 to 57 uVrms over the corners, and its split moves with the corner (sinks at tt, OTA1's pair at sf).
     - high
     - OTA1 as a block of its own with a 2560/5 pair, OTA2 with 1570/3.7, CMFB input devices two in series, sink units of 40/20 over twelve 4/10 fingers (four times the area at the same ratio), and the thirteen-finger cells' larger area.
     - ``noise`` in the sign-off run, both cap_cmim ends at both temperatures: 40.88 uVrms at ss, 85 C and 40.77 at ss, -40 C, 40.09 at sf, -40 C, all with cap bcs (open), 37.0 to 39.6 uVrms at every other point. The sign-off run of the present netlist gives 33.2 to 39.66 uVrms, the worst at ss, 85 C, cap bcs (met).
   * - D3
     - The schematic nets carry no estimated wire loads.
     - medium
     - 50 fF on every net between blocks, the capacitors' bottom plates (0.85 and 1.67 pF), and the drawn core's p-well junctions (the kit's dpwdnw at the drawn well sizes) in ``lpfbody``. The core itself is extracted.
     - ``stability`` at sf and ff with every load: least margin 58.3 deg (pm_dm_int2 at ff). The core's own wiring is in its extracted netlist (4990 fF).
   * - D4
     - IDD at 58.2 of 60 uA and pm_cm_int1 at 56.3 of 55 deg leave no room for extraction.
     - medium
     - Every change above was run against both rows before it was kept, and changes that cost either were dropped (``doc/design.rst``, section Noise).
     - ``supply`` at tt in the sign-off run: 58.67 uA. ``stability`` there: pm_cm_int1 66.6 deg at sf, pm_dm_int2 58.2 deg at ff, every other margin higher.
   * - D5
     - The response shape is checked by no bench, and its stopband comes back up to -44 to -48.5 dB.
     - medium
     - The shape bench prints the deviation from the ideal Butterworth up to twice the corner, the peaking and the highest stopband level at every corner. The stopband floor is the feedthrough above the OTAs' unity-gain frequencies. It would need more output-stage current, which the supply row does not allow, so no size was changed (``doc/design.rst``, section Response shape).
     - ``make shape`` at the five corners (ten-finger netlist): deviation 0.53 to 1.11 dB, peaking at most 0.14 dB, highest stopband level -44.2 (ff) to -51.9 dB (ss).
   * - D6
     - The in-deck trim search is a second copy of the trim rule, and no run compares it with the product procedure.
     - medium
     - The trim bench runs the in-deck search beside the 32-code table on the same chip and fails unless its pick and every gain it read agree with the table and with ``pearl_trim.trim``.
     - ``trim`` at every corner in the sign-off run: the in-deck search picks the product procedure's code at each cap_cmim end (codes 5 and 21 at tt, ``trim --corner tt``).
   * - D7
     - The trim bench takes 424 s a corner.
     - medium
     - The in-deck search steps by the measured gain slope (three AC analyses at tt instead of six), every trimmed bench skips straight to gmin stepping, and the trim bench runs its two capacitor ends in parallel.
     - ``trim`` at tt: 3.3 minutes of wall time, 7 CPU minutes with gmin stepping on every code. With a seed for each code and process corner and the 32 codes in two runs of sixteen, ``trim --corner ss`` took 1.5 minutes of wall time and 6 CPU minutes (met). A trimmed bench runs three to five AC analyses in its search.
   * - D8
     - The start-up bench holds the TRIM pins at their full level while VDD ramps.
     - low
     - The start-up bench drives each pin from VDD through 1 kOhm, as logic on the same supply would.
     - ``startup`` with the pins following VDD and the bench's 1 TOhm shunt on every node (``doc/failures.rst``), at the five corners with IREF present and arriving late at -40 and 85 C: 0.21 to 0.61 ms (met).
   * - D9
     - Offset at every corner gives 9.14 mV sigma at sf against 8 mV, and the run took 18 minutes on 8 cores.
     - high
     - Sink units at four times the area, so each unit's VT error moves less current.
     - ``offset`` in the sign-off run, 30 samples at every corner: 3.90 mV sigma at sf, the worst (met).

Review of the revision after the first circuit
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - V1
     - The VG budget was checked only at ss, 85 C. Once dU rises, ss, -40 C, 3.0 V binds, where dU is 1.26 times dU at ff, -40 C whatever the DAC or the cell length.
     - high
     - The budget is kept at both ss temperatures (``doc/design.rst``, section Budget at the fast, cold corner). THD at ff and sf, -40 C stays open with the inequality and the measured levels as its record.
     - ``drift`` at ss in the sign-off run: VG room 0.052 V at -40 C and 0.029 V at 85 C, both at 3.0 V (met). The DAC's own headroom is short of both (L1, E4).
   * - V2
     - rppd sinks lose the cold tracking: sized for 0.35 V at 85 C they drop 0.57 V at -40 C.
     - medium
     - The triode degeneration is kept, at four times its area against its flicker noise.
     - ``noise`` at both temperatures: sink degeneration 31 to 37 percent of the noise power at sf and ff, mostly thermal.
   * - V3
     - A shaped DAC reference brings a spread of 10 to 14 percent that the 5-bit range cannot cover.
     - medium
     - No shaped reference for the whole DAC was built, because at -40 C that shaping is worth exactly its VG cost (``doc/design.rst``, section What each lever bought). The later shaping of the offset and unit lines apart (E1) leaves the DAC flat at the ss code and keeps the trim range.
     - ``trim`` in the sign-off run: codes 2 to 29 in use, corners 1.984 to 1.994 kHz (met).
   * - V4
     - Raising dU alone lifts each window edge by only about 0.37 of the rise, so the stack tap must re-centre U0.
     - medium
     - The tap was tried at 2 over 4, 6, 9 and 12 devices. The trim answers a lower U0 with a lower Ub, so the tap only moves the design along the same THD curve, and 2 over 6 is kept.
     - ``cells --corner ff`` in the rarray configuration: -45.0 to -43.6 dB at -40 C over the taps, against -44.5 dB for 2 over 6.
   * - V5
     - The noise budget left out the OTAs' other devices (418 uV2 of 3215 at sf).
     - medium
     - Every contributor is in the budget at sf, -40 C (``doc/design.rst``, section Noise).
     - ``noise --corner sf``: OTA1's other devices and all of OTA2 give 210 uV2 of 1607 at -40 C, cap bcs.

Review of the linearity and noise change
----------------------------------------

The change (thirteen-finger cells, a larger DAC offset, OTA1 as its own block with a larger pair, a larger OTA2 pair and sinks at four times the area) was written with its levels and budgets and read against the specification by a reviewer with no part in it, after its first cut had been simulated and before it was landed. The reviewer worked cases by hand and with schematic benches on the change's netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - L1
     - At ss, 85 C, 3.0 V, passives wcs, code 29, VG is 2.872 V and the DAC gives 1.88 uA against 2.40 uA saturated (22 percent low), 5.6 percent low at -40 C. To stay within 1 percent the DAC needs VG at most 2.75 to 2.81 V, so the vg_room row's 0.1 V under VDD does not hold it, and the THD budget is about 0.09 V smaller than stated.
     - high
     - None, for this reason: even a unit in weak inversion keeps only 1 - exp(-Vsd/UT) of its current, 96 percent at 0.1 V and 85 C, so no DAC output holds 1 percent within the vg_room row's 0.1 V; giving the DAC its 0.19 to 0.25 V takes 60 to 120 mV of VG at ss, 85 C, 3.0 V from the cells' window, the same budget that THD at -40 C already lacks (section Linearity revision). The loss acts only where VG nears VDD, and lowers VG and the corner there. Accepted: the drift row, which carries the loss, is met, so the fault is not in the pending list.
     - The reviewer's DAC deck (PB mirror, offset device and units at code 29, ss, VG swept) and ``drift`` at ss. The drift row is met in the sign-off run (1.565 kHz at ss, 85 C, 3.0 V, 0.165 kHz of room), with the DAC's loss in it.
   * - L2
     - Noise at sf, -40 C, 3.0 V, cap bcs is 40.09 uVrms against 40 (and, in the sign-off run afterwards, 40.88 at ss, 85 C), while the change's tables came from an earlier netlist.
     - high
     - OTA1's tail at 4 uA was tried twice. With its CMFB diodes scaled it cut the noise to 38.6 uVrms and dropped pm_cm_int1 to 51.7 deg at sf, and was not kept. With its CMFB tail scaled (0.33 uA) the reviewer saw 38.95 uVrms and pm_dm_int1 of 61.1 deg at ff; this one is kept, with OTA1's Miller capacitors at 40 pF, which put gm/Cc back where the 3 uA tail had it (OTA1 alone gave pm_dm of 52.1 deg at ff with 30 pF).
     - ``noise`` at every corner in the sign-off run: 39.65 uVrms at ss, 85 C, cap bcs, the worst (met). ``stability`` there: pm_dm_int1 67.6 deg at ff, pm_cm_int1 66.6 deg at sf. ``startup`` 0.21 to 0.61 ms, ``idd`` 59.16 uA. ``make crossings``: OTA1 alone 58.4 deg at ff, 85 C, 3.0 V, passives bcs, the least.
   * - L3
     - The sink units are out of saturation at every corner. At sf, -40 C the summing node sits at 0.298 V and VSREF at 0.210 V, each unit conducts about 5 uS, and OTA1's gain to the output is 18.5 instead of about 8.7 with saturated sinks. A unit reaches 99 percent of its master's current only above about 0.335 V, so the comment that it saturates at 0.13 V was wrong.
     - medium
     - None, for this reason: the master copies a replica cell at VSREF, so saturated units would pull each summing node down to VSREF, below their own 0.335 V; saturating them takes a summing node about 40 mV higher at sf, -40 C (0.298 V now) or a degeneration drop 40 mV smaller. The first takes VG room that THD at -40 C lacks (0.85 dB of room at tt and fs, out of reach at ff and sf); the second raises the degeneration's thermal noise, the largest share (34 percent at ss, 85 C). The doubled noise and offset gains are carried by the noise and offset rows instead. Accepted: those rows are met, so the fault is not in the pending list.
     - ``sensitivity`` at sf and the reviewer's sink deck at tt, sf and ss. The model bench measures the sinks' conductance on each summing node at every corner (``sink1_us``: 4.9 uS at tt, 34.7 uS at ss, 27.6 uS at sf, about 0 at ff) and its corner, noise and offset gains include it. In the sign-off run of the present netlist: noise 39.66 uVrms at ss, 85 C, offset 3.54 mV sigma at sf and THD at -40 C -48.46 dB at tt and -47.63 dB at fs (met).
   * - L4
     - The offset section mixed runs of two netlists.
     - low
     - The section names its runs. The row runs its 30 samples at every corner in the sign-off run.
     - ``offset`` in the sign-off run: 3.90 mV sigma at sf, the worst of the five corners (met).
   * - L5
     - pm_dm_int2 at ff is 58.3 deg, not the 62.6 deg written in the change.
     - low
     - Figure corrected. OTA2's pair stays at 1570/3.7.
     - ``stability`` at ff in the sign-off run: 58.3 deg with every wire load.
   * - L6
     - An offset sample takes about 79 CPU seconds, so the 150 samples alone take about 25 minutes on 8 cores, and the whole sign-off run exceeds the 30-minute aim.
     - medium
     - The trim search now takes three to five AC analyses. Seeding each code from the previous solution was not found in ngspice, because every operating point restarts from the nodeset; instead the nodeset holds each process corner's operating point at the trim's conditions and at the sign-off corner's own, with the trim DAC's nodes following the code, and the search sets each code by ``alterparam`` and ``reset``.
     - ``offset --corner ss``: about 35 s a sample with no gmin stepping. ``.ci/run``: 24 minutes of wall time and 179 CPU minutes on 8 cores (met, README).
   * - L7
     - Several figures in the change did not add up: the noise budget column sums to 1500 uV2, the DAC's share of supply current used the old offset, the four-times-area cell should be twenty-six 7.6/10 fingers, and the ss and sf codes were 29 and 7.
     - low
     - The tables in ``doc/design.rst`` name the netlist and run that made them.
     - Hand check.

The reviewer found sound: the trim range and step at every corner with either capacitor end (codes 2 to 29, a mismatch sample moving less than one code), VG room at sf and at the crossings, start-up at ss (0.19 ms), the phase margins at sf, ff and fs, and the supply at tt. THD, offset at tt, ss, ff and fs, and the extracted netlist were not checked in the review.

Review of the release
---------------------

The release was read from a clean clone's sign-off run and from four separate readings of the netlists, the layout, the documents and the THD budget, each with its own runs at one corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - E1
     - THD is not out of reach. The budget took r = dU(ss)/dU(ff) at -40 C as fixed, which holds only while the DAC current has one temperature curve at every code.
     - high
     - A shaping current from the shaper block, zero above T0, lifts the offset device's line and lowers the units' line 1.27 times as much at cold (section DAC slope against code).
     - ``thd`` in the sign-off run of the spec rows: -46.68 dB at sf, -40 C and -47.42 dB at ff, -40 C, the worst two, met at every corner. ``make crossings``: -46.28 dB at sf, -40 C, res wcs, cap bcs (met). ``shaper`` at the five corners: alpha 0.235 to 0.291.
   * - E2
     - The replica regulation loop has about 15 deg of phase margin at ss, -40 C, and no bench measures it or the follower's loop.
     - high
     - The stability bench breaks the replica loop at the error amplifier's output and the follower's loop at its sink's gate, each by double injection, at every corner and both temperature ends. A 2 pF Miller capacitor with 180 kOhm across the replica mirror and 3 pF across the follower's sink compensate them (design notes, section Tuning loops).
     - ``stability`` in the sign-off run: pm_replica 73.1 deg at ff, 85 C and pm_vsref 70.7 deg at sf, 85 C, the least of eleven points each (met). ``make crossings`` at the three cold crossings: at least 72.6 and 69.0 deg.
   * - E3
     - The sinks run in deep triode at the cold slow corners, because the replica cell rests on VSREF while the summing nodes settle 88 to 141 mV higher. The gap takes Ub at sf.
     - medium
     - Both ways of closing the gap were run (section Summing level against VSREF). Halving the sinks' degeneration buys 1.0 dB at sf and costs 5 uVrms of noise, and a replica cell on the summing nodes leaves their common mode undefined. Neither was built.
     - ``headroom`` and ``drift`` print each gap and each sink's room at every corner. ``drift`` in the sign-off run: 140.6 mV at ss and 101.7 mV at sf, -40 C, 3.0 V. The thd and noise runs of both ways are in the design notes.
   * - E4
     - The DAC is out of saturation at ss, -40 C, 3.0 V, while vg_room passes.
     - medium
     - The vg_room row's description says that it bounds the VG budget of the stack and the cells, not the DAC's accuracy, and the design notes record the corner's shift between 3.0 and 3.3 V at ss, -40 C (section VG against VDD - 0.1 V).
     - ``drift --corner ss --at temp=-40`` at 3.0 and 3.3 V: the offset device is 31 mV and a unit 61 mV short of saturation at 3.0 V, and both are saturated at 3.3 V; the corner is 1.974 against 2.142 kHz, about 3.2 percent of it from the DAC's loss. The drift row carries it (met).
   * - E5
     - The core is mirror-symmetric, not common-centroid: each cell's P and N devices sit 137 to 257 um apart, and the replica stack's levels sit off the centre.
     - high
     - Open. ``layout/rules.py`` now measures the centroids from the drawn gates and fails above 0.5 um (design notes, section Matching measures). A common-centroid redraw with every device split into two 1.9 um strips met every measure and gave 2.76 mV of offset sigma (3.90 mV for the mirror-symmetric core with the same extracted OTA1), but raised the noise at ss, 85 C to 40.97 uVrms against the 40 uVrms limit, so it is not in use (section Common-centroid redraw). The next layout keeps the 3.8 um strips and mirrors each side's diode and triode devices about the centre.
     - ``layout/check.sh rarray``: 137.0 to 257.0 um between P and N centroids, stack 4.71 um and replica cell 17.64 um off the cells' centroid (exit 1). The redraw (commit ea5ca3b): 0.000 um everywhere, ``noise`` 40.97 uVrms at ss, 85 C, cap bcs in its sign-off run.
   * - E6
     - Every summing-node pin sits at one end of its track, about 1 mV of output offset by hand.
     - medium
     - Open, with E5. ``layout/rules.py`` prints the track resistance from each summing-node pin to the vias that feed its wells and fails above a 0.5 ohm P/N difference. The redraw put every pin at the centre line with mirrored well feeds.
     - ``layout/check.sh rarray``: S1P 0.68 against S1N 33.77 ohm, S2P 0.09 against S2N 35.39 ohm. The redraw: equal within each pair (23.253 and 42.134 ohm).
   * - E7
     - Sink order cancels only linear gradients, uneven track coupling, no substrate tie near the well row's top, hand-typed well junctions, no antenna check.
     - low
     - The antenna check is in ``layout/check.sh`` for every drawn block. The rest is open, with E5. The redraw had two sink rows with equal signed centroids, sums of distances and sums of squared distances for P and N, a VSS shield beside every track pair, a substrate-tie ring and a junction file written by the layout script.
     - ``layout/check.sh``: no antenna error on rarray and ota1. ``layout/rules.py`` on the present core: S1P against S1N 75.60 um of summed distance and 7873 um2 of summed squared distance apart (exit 1). The redraw: 0.000.
   * - E8
     - The supply row reads only VDD, while each input pin draws about 4.9 uA from the driver.
     - low
     - The datasheet gives the macro's total current with the input pins' current beside the supply row, which keeps the specification's reading.
     - ``supply`` at the five corners: IDD 59.16 uA and 9.82 uA into the two pins at tt, 68.98 uA in all, and 89.95 uA at ss (datasheet, section Integration).
   * - E9
     - The trim procedure returns a code with exit status 0 for a die that cannot be trimmed and for a falling table, and decimal ties break against the lower-code rule.
     - medium
     - The procedure exits with status 3 when the picked gain misses -3.283 to -2.761 dB and 4 when the gain does not rise strictly with code, and compares distances rounded to 1e-6 dB.
     - ``tests/test_trim.py``: a dead die, a die out of range, a falling table, a decimal tie and six more cases, through the library and the command line (pass).
   * - E10
     - No supply rejection, input impedance, IREF tolerance, largest IDD, output drive or trim test conditions in the datasheet, and the README and datasheet disagreed on the function row's worst corner.
     - medium
     - The datasheet's section Integration gives each, from ``make psrr``, ``make integration`` and ``supply`` at the five corners.
     - ``make integration``, ``make psrr`` and ``supply`` at the five corners, in the datasheet's section Integration.
   * - E11
     - The fixture is easier than the datasheet: a 1 kOhm driver against 2 kOhm allowed, the input common mode at VCM, IREF present from t = 0. The start-up check would pass with VG, VSREF or NSG stuck. Junction areas of the multi-finger devices were about twice the kit's, and the CMS nets had no wire load.
     - medium
     - The driver is 2 kOhm per side, ``function_cm`` trims at VCM and measures with the inputs 50 mV above it, the start-up bench adds a case with IREF 0.3 ms late and holds VCM, VG, VSREF and NSG against the operating point, the junctions follow the kit's per-finger formula and the CMS nets carry 20 fF.
     - ``function_cm`` at tt in the sign-off run: -3.136 dB against -2.867 dB at VCM (met). ``startup`` at the five corners, IREF present and arriving late at -40 and 85 C: 0.21 to 0.61 ms, with VCM, VG, VSREF, NSG and the shaping core's gate line within 0.11 mV of their operating points (met).
   * - E12
     - -55 dB at ff, -40 C needs about 2.3 times the stack current, which puts that corner near 3.8 kHz against the drift row's 2.60 kHz.
     - low
     - The stretch row stays unmet, with the bound in section DAC slope against code.
     - Held codes at ff, -40 C, 3.6 V (thd deck with an AC sweep): about -48.3 dB at the drift row's 2.60 kHz, and -55 dB near 3.4 kHz (design notes, section Stretch limit at the fast, cold corner).

Review of the second revision
-----------------------------

The DAC slope that depends on the code (the architecture's second revision) was reviewed by hand before the circuit was designed. Each case below is answered by the shaping generator (``spice/shaper.spice``, design notes section DAC slope against code).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - W1
     - alpha is never trimmed and scales as 1/R of the shaping's resistors. With rhigh it reaches 0.373 at ff with res bcs, which puts ff, -40 C, 3.6 V at 2.60 to 2.66 kHz, and a blend of two materials moves the zero crossing by about 33 K.
     - high
     - Both branches are strings of one rppd unit (0.5/100 um), the zero crossing is set by their ratio (R1 of 101 units against R2 of 8), and alpha is 0.26 nominal.
     - ``shaper`` at the five corners: alpha 0.235 (ss and fs, res wcs) to 0.291 (sf, res bcs). ``make crossings``: ff and sf at -40 C with res wcs and cap bcs give -46.80 and -46.28 dB (met). The drift row's top is 2.505 kHz at ff, -40 C, 3.6 V in the sign-off run (met).
   * - W2
     - With the zero crossing T0 below 27 C alpha shrinks to alpha (T0 + 40)/67, and above it the shaping reaches ss, 85 C with cap bcs, the noise row's worst point.
     - medium
     - T0 is placed at 26 C with a budgeted spread (design notes, section DAC slope against code, Budgets), and the noise row is rerun with T0 at its worst.
     - ``shaper``: T0 25.1 to 26.6 C over the corners. ``noise --corner ss --at temp=85`` with R1 five units shorter (T0 34.5 C at tt): 39.87 uVrms (met), against 39.66 uVrms at the nominal T0 in the sign-off run.
   * - W3
     - PB also feeds the summing-level follower, so a shaped PB moves VSREF by 19 to 35 mV at -40 C and takes VG room at ss or THD at sf.
     - high
     - The offset device and the units each have a quarter line of their own (PBO, PBU), and the follower stays on PB, which is not shaped.
     - ``drift`` in the sign-off run: VG room at ss, 3.0 V of 0.052 V at -40 C and 0.029 V at 85 C (met), as before the shaping (0.051 and 0.028 V).
   * - W4
     - The shaping core and two new lines at 1 uA take about 2.5 uA against 2.1 uA of idd room.
     - medium
     - The new lines run at a quarter of the old line current, and the generator was budgeted at 0.6 uA before it was drawn.
     - ``supply`` at tt in the sign-off run: 58.67 uA (met, 1.33 uA of room). The generator takes 0.40 uA at tt (``shaper``).
   * - W5
     - A dead shaping generator passes every row: a PTAT loop stuck at zero leaves the DAC flat, and a dead CTAT branch only costs THD at cold.
     - high
     - The PTAT core has a start-up fed from PB, and the start-up bench checks the core's current, the shaping current at -40 C and the span of codes 0 to 31 after a supply ramp with IREF late, at both temperature ends.
     - ``startup`` at the five corners: Ip of 95.8 to 176.4 nA at both ends, Iso at -40 C of 0.235 to 0.291 of its line, 30.95 to 31.34 units switched in between codes 0 and 31, and every level within 0.11 mV of its operating point (met).

Review of the DAC slope change
------------------------------

The design notes' section DAC slope against code, with its levels and budgets, was read against the specification by a reviewer with no part in it before the generator was built. The reviewer worked cases by hand and with schematic benches of a single quarter line and DAC.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run and result
   * - S1
     - Quarter lines of 2.5/10 devices gave 237 nA instead of 250 nA at tt, with a temperature slope of their own, because short narrow devices do not scale with width.
     - medium
     - The feeders and diodes are 10/40 (four 10/10 fingers in series), the old diode's width and gate pitch.
     - ``drift`` at ff: the offset device carries 1.370 uA at 27 C and 3.3 V, against the 1.36 uA planned.
   * - S2
     - T0 at 30 C with a 3 K sigma reaches the noise row's worst point (ss, 85 C, cap bcs) at T0 + 3 sigma, where each kelvin above 27 C costs about 0.034 uVrms against 0.40 uVrms of room.
     - medium
     - T0 is centred at 26 C with a sigma of about 2 K, so T0 + 3 sigma stays near 32 C.
     - ``shaper``: T0 25.1 to 26.6 C. The noise row with T0 at 34.5 C: 39.87 uVrms at ss, 85 C, cap bcs (met).
   * - S3
     - A dead core is not caught at 85 C, where the shaping is clipped to zero anyway, and the plan printed no generator current.
     - high
     - The start-up bench requires the PTAT core's current of at least 38 nA at both temperature ends and the shaping current at -40 C inside its window, and the drift bench prints the generator's currents.
     - ``startup`` at the five corners: Ip at least 95.8 nA at both ends against the 38 nA bound, and Iso at -40 C inside 0.20 to 0.32 of its line (met). The drift bench prints Ip, Iso and Isu at every corner.
   * - S4
     - The drift bench's DAC current does not show alpha at ss, where the code sits near 29.5 and the total hardly moves by design.
     - low
     - The drift bench also prints the offset device's current at the corner's temperature and at 27 C.
     - ``drift --corner ff --at temp=-40 --at vdd=3.6``: offset device 1.779 uA against 1.370 uA at 27 C (29.8 percent up), the DAC 1.828 against 1.444 uA. Every drift run prints both.
   * - S5
     - The sigma table of T0 mixed figures: the NMOS pair gives about 1.6 K, the PMOS mirror 0.2 K, the pnp over the hbt corners 0.2 K and the ratio 0.15 K, the kit has no pnpMPA mismatch model, and R1 of 120 units puts T0 at 33 C, not 30 C.
     - low
     - The table in the design notes carries the corrected figures, about 2.25 K in all, and names the missing pnp model as an assumption.
     - Hand check.
   * - S6
     - With T0 at 39 C the shaping left at 27 C moves the trim by about 1.6 steps at ff with cap bcs.
     - low
     - T0 at 26 C leaves nothing at 27 C at the nominal point.
     - ``shaper``: Iso at 27 C is at most 0.12 nA over the corners. The trim picks the same codes as before the shaping (2 at ff, 7 at sf, 13 at tt, 18 at fs, 29 at ss).
