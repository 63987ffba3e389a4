Design review
=============

The architecture was reviewed before design by working concrete cases through it, and a second reading of the architecture and the specification found six more cases (C1 to C6). The table keeps each failing case, its severity, the fix or the reason for none, and the run that covers it with its present result. Results are schematic runs of ``signoff sim signoff/lpf.toml BENCH --corner C`` on the present netlist, or of the whole ``signoff run signoff/lpf.toml`` (the sign-off run) where a row says so. Open rows stand in ``signoff/pending``.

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
     - ``sensitivity``: OTA1 offset gain 10.4 at tt, 21.7 at sf. ``noise`` at tt 38.5 uVrms, at sf 45.5 uVrms (open). ``offset``: 6.6 mV sigma at tt (first circuit), 4.61 mV sigma at sf (met).
   * - R2
     - The cell levels ignored n and the body effect, so the triode device saturates at the resting drop and THD is near -29 dB.
     - high
     - Levels from the gm/ID tables with n, U0 between the region edges, cells in isolated p-wells with the body on the source.
     - ``thd`` at tt: -47.0 dB at -40 C (met), -60.9 dB at 85 C, with thirteen-finger cells. Level table in ``doc/design.rst``.
   * - R3
     - At ss, -40 C and 3.0 V, VG needs more than 3.0 V.
     - high
     - Isolated p-wells, VSREF from a follower that falls where VT rises, levels set at that corner.
     - ``drift`` at ss: VG 2.853 V at -40 C and 3.0 V, 0.047 V below VDD - 0.1 V, and 0.026 V below it at 85 C. The crossings run is not done yet.
   * - R4
     - The noise budget was mis-added and fails at the hot corner.
     - high
     - Budget at ff, 85 C, cap bcs with the code held; C2 = 2 C1 with equal cells; R = 330 kOhm.
     - ``noise`` at each corner on the present netlist: 36.6 uVrms (fs, 85 C) to 45.5 uVrms (sf, -40 C), missed at sf and at ff, -40 C (open). The first circuit gave 43.4 to 56.7 uVrms in the sign-off run.
   * - R5
     - A cell conducts about 3.3 g from its summing node, so OTA1's noise and offset gain is about 10.
     - medium
     - OTA1 input pair of 12800 um2 per device (2560/5) in weak inversion, OTA2's of 5800 um2 (1570/3.7).
     - ``sensitivity``: gain 10.4 for OTA1 and 3.5 for OTA2 at tt, 21.7 and 7.2 at sf. ``noise`` at sf, -40 C: OTA1 pair 371 of 2071 uV2.
   * - R6
     - One 0.37/10 cell device gives 27 mV of output offset.
     - high
     - 494 um2 per cell device, thirteen 3.8/10 fingers in series with one gate.
     - ``offset`` at tt: 6.4 mV sigma over 30 samples (met). With ten fingers it was 6.6 mV, cells 1.7 mV of it.
   * - R7
     - With the body on VSS the upper stack device's VT is 0.19 V higher, and the corner rises more than 30 percent at -40 C.
     - high
     - Isolated p-wells make both stack devices equal.
     - ``make pwell``: the isolated p-well device extracts with its well as body and matches. ``drift`` at ss: 2.180 kHz at -40 C and 3.6 V (met).
   * - R8
     - OTA output loads sized at tt cannot source the cells' current at ss, -40 C, cap wcs.
     - high
     - Second-stage loads mirrored from the replica cell (1:8) plus a 1.6 uA floor.
     - ``function`` over the five corners in the sign-off run: -3.97 to -2.92 dB (met). ``supply`` at tt: 58.2 uA (met).
   * - R9
     - The worst linearity point (ff, cap bcs, -40 C) ran in no bench.
     - medium
     - THD rows at -40 C and 85 C at every corner; ff with cap bcs at -40 C in the crossings.
     - ``thd`` at -40 C with thirteen-finger cells: -44.1 dB at ff (the worst) and -44.7 dB at sf (open), met at tt, ss and fs. The row is out of reach at ff by about 50 mV of VG room at ss, -40 C (``doc/design.rst``, section Linearity revision). The crossings run is not done yet.
   * - R10
     - A stack sized like one cell device needs 1.5 ms to charge the triode gates.
     - medium
     - Two cell devices in parallel on top of the stack, with the DAC's offset current of 1.36 uA.
     - ``startup`` at tt: 0.20 ms with ten-finger cells, and at ff 0.21 ms with thirteen. In the sign-off run on the extracted core 0.24 to 0.26 ms at tt, ff and fs; ss and sf did not finish there, and finished after the bench's shunt fix (``startup --corner ss,sf``: 0.191 and 0.187 ms, ``doc/failures.rst``).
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
     - Row ``vg_room`` (project's own): VG at most VDD - 0.1 V at every corner, temperature and supply of the drift bench. Least room 0.028 V at ss, 85 C and 3.0 V in the sign-off run of the present netlist (met). The DAC's own headroom is short of it (L1).
   * - C2
     - The worst noise corner, ss at 85 C and 3.0 V with cap bcs, is neither budgeted nor simulated.
     - high
     - The noise bench trims and measures with cap_cmim at both ends at each corner and both temperatures, and prints the worse, so ss at 85 C with cap bcs is run.
     - ``noise`` in the sign-off run: 40.88 uVrms at ss, 85 C, cap bcs, the worst point of the row, and 39.60 uVrms there after OTA1's tail went to 4 uA (met, L2).
   * - C3
     - Offset runs only at tt, while the sinks match worst at ss and -40 C.
     - medium
     - The offset row runs its 30 samples at every corner, with the sinks at four times their area.
     - ``offset`` at tt only in CI (open, listed as ``offset_every_corner``). Run by hand at sf on the present netlist: 4.61 mV sigma over 30 samples (met).
   * - C4
     - Breaking the loop at the OTA outputs leaves the CMFB loop closed inside the OTA.
     - high
     - The common-mode probe sits between the sense tap (CMS) and the CMFB amplifier's input (CMI), which keeps its gate load. The output break serves the differential loop only.
     - ``stability`` at tt: pm_cm_int1 65.1 deg, pm_cm_int2 69.2 deg. Over the five corners on the present netlist: pm_cm_int1 at least 62.3 deg (sf), pm_cm_int2 at least 63.8 deg (sf) (met).
   * - C5
     - The trim row tries each process corner with one capacitor end only.
     - medium
     - The trim bench trims and measures with cap_cmim at both ends at each corner, reports the corner furthest from 2.00 kHz and the largest step between codes.
     - ``trim`` at tt: 2.0041 kHz with bcs (code 7), 2.0028 kHz with wcs (code 21), largest step 0.32 dB. Over the five corners in the sign-off run: 1.979 to 2.008 kHz, codes 3 (ff, bcs) to 28 (ss, wcs) (met).
   * - C6
     - The port table gives the input pin current in the wrong direction and only at typical.
     - medium
     - The datasheet states that the current flows into INP and INN, its largest value over corners, codes and signal, and the largest source resistance.
     - Row ``input_current`` (project's own), from the inputs bench at code 31 over temperature and supply at every corner: 7.92 to 8.17 uA in the sign-off run (met).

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
     - ``thd`` at -40 C on the present netlist: tt -47.0 dB, ss -48.0 dB, fs -46.9 dB (met), ff -44.1 dB and sf -44.7 dB (open). ``cells`` on the extracted core: -44.5 dB at ff, -40 C (open).
   * - D2
     - Noise is 43 to 57 uVrms over the corners, and its split moves with the corner (sinks at tt, OTA1's pair at sf).
     - high
     - OTA1 as a block of its own with a 2560/5 pair, OTA2 with 1570/3.7, CMFB input devices two in series, sink units of 40/20 over twelve 4/10 fingers (four times the area at the same ratio), and the thirteen-finger cells' larger area.
     - ``noise`` in the sign-off run, both cap_cmim ends at both temperatures: 40.88 uVrms at ss, 85 C and 40.77 at ss, -40 C, 40.09 at sf, -40 C, all with cap bcs (open), 37.0 to 39.6 uVrms at every other point. With OTA1's tail at 4 uA (L2) the sign-off run gives 36.5 to 39.60 uVrms, the worst at ss, 85 C, cap bcs (met).
   * - D3
     - The schematic nets carry no estimated wire loads.
     - medium
     - 50 fF on every net between blocks, the capacitors' bottom plates (0.85 and 1.67 pF), and the drawn core's p-well junctions (the kit's dpwdnw at the drawn well sizes) in ``lpfbody``. The core itself is extracted.
     - ``stability`` at sf and ff with every load: least margin 58.3 deg (pm_dm_int2 at ff). The core's own wiring is in its extracted netlist (4990 fF).
   * - D4
     - IDD at 58.2 of 60 uA and pm_cm_int1 at 56.3 of 55 deg leave no room for extraction.
     - medium
     - Every change above was run against both rows before it was kept, and changes that cost either were dropped (``doc/design.rst``, section Noise).
     - ``supply`` at tt: 57.3 uA. ``stability`` at sf and ff: pm_cm_int1 61.3 deg at sf, pm_dm_int2 58.3 deg at ff, every other margin higher.
   * - D5
     - The response shape is checked by no bench, and its stopband comes back up to -44 to -48.5 dB.
     - medium
     - The shape bench prints the deviation from the ideal Butterworth up to twice the corner, the peaking and the highest stopband level at every corner. The stopband floor is the feedthrough above the OTAs' unity-gain frequencies. It would need more output-stage current, which the supply row does not allow, so no size was changed (``doc/design.rst``, section Response shape).
     - ``make shape`` at the five corners (ten-finger netlist): deviation 0.53 to 1.11 dB, peaking at most 0.14 dB, highest stopband level -44.2 (ff) to -51.9 dB (ss).
   * - D6
     - The in-deck trim search is a second copy of the trim rule, and no run compares it with the product procedure.
     - medium
     - The trim bench runs the in-deck search beside the 32-code table on the same chip and fails unless its pick and every gain it read agree with the table and with ``pearl_trim.trim``.
     - ``trim`` at tt, ss and ff: the in-deck search picks the product procedure's code at each cap_cmim end (codes 7 and 21 at tt, 10 and 29 at ss, 2 and 15 at ff).
   * - D7
     - The trim bench takes 424 s a corner.
     - medium
     - The in-deck search steps by the measured gain slope (three AC analyses at tt instead of six), every trimmed bench skips straight to gmin stepping, and the trim bench runs its two capacitor ends in parallel.
     - ``trim`` at tt: 3.3 minutes of wall time, 7 CPU minutes with gmin stepping on every code. With a seed for each code and process corner and the 32 codes in two runs of sixteen, ``trim --corner ss`` took 1.5 minutes of wall time and 6 CPU minutes (met). A trimmed bench runs three to five AC analyses in its search.
   * - D8
     - The start-up bench holds the TRIM pins at their full level while VDD ramps.
     - low
     - The start-up bench drives each pin from VDD through 1 kOhm, as logic on the same supply would.
     - ``startup`` with the pins following VDD: 0.19 ms at ss on the core's schematic. In the sign-off run on the extracted core, 0.24 to 0.26 ms at tt, ff and fs, while ss and sf did not finish within 30 minutes. With the bench's 1 TOhm shunt on every node, ``startup --corner ss,sf`` on the extracted core gives 0.191 ms at ss and 0.187 ms at sf (``doc/failures.rst``).
   * - D9
     - Offset at every corner gives 9.14 mV sigma at sf against 8 mV, and the run took 18 minutes on 8 cores.
     - high
     - Sink units at four times the area, so each unit's VT error moves less current.
     - ``offset`` at sf, 30 samples: 4.61 mV sigma on the ten-finger netlist with these sinks. The row runs its 30 samples at every corner in the sign-off run.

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
     - ``drift --corner ss``: VG room 0.051 V at -40 C and 0.028 V at 85 C, both at 3.0 V (met). The DAC's own headroom is short of both (L1).
   * - V2
     - rppd sinks lose the cold tracking: sized for 0.35 V at 85 C they drop 0.57 V at -40 C.
     - medium
     - The triode degeneration is kept, at four times its area against its flicker noise.
     - ``noise`` at both temperatures: sink degeneration 31 to 37 percent of the noise power at sf and ff, mostly thermal.
   * - V3
     - A shaped DAC reference brings a spread of 10 to 14 percent that the 5-bit range cannot cover.
     - medium
     - No shaped reference was built, because at -40 C the shaping is worth exactly its VG cost (``doc/design.rst``, section What each lever bought).
     - ``trim`` at tt, ss and ff: codes 2 to 29 in use, corners 1.998 to 2.010 kHz (met).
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
     - The reviewer's DAC deck (PB mirror, offset device and units at code 29, ss, VG swept) and ``drift`` at ss. The drift row is met in the sign-off run (1.566 kHz at ss, 85 C, 3.0 V, 0.166 kHz of room), with the DAC's loss in it.
   * - L2
     - Noise at sf, -40 C, 3.0 V, cap bcs is 40.09 uVrms against 40 (and, in the sign-off run afterwards, 40.88 at ss, 85 C), while the change's tables came from an earlier netlist.
     - high
     - OTA1's tail at 4 uA was tried twice. With its CMFB diodes scaled it cut the noise to 38.6 uVrms and dropped pm_cm_int1 to 51.7 deg at sf, and was not kept. With its CMFB tail scaled (0.33 uA) the reviewer saw 38.95 uVrms and pm_dm_int1 of 61.1 deg at ff; this one is kept, with OTA1's Miller capacitors at 40 pF, which put gm/Cc back where the 3 uA tail had it (OTA1 alone gave pm_dm of 52.1 deg at ff with 30 pF).
     - ``noise`` at every corner in the sign-off run: 39.60 uVrms at ss, 85 C, cap bcs, the worst (met). ``stability`` there: pm_dm_int1 67.6 deg at ff, pm_cm_int1 67.8 deg at sf. ``startup`` 0.19 to 0.26 ms, ``idd`` 57.89 uA. ``make crossings``: OTA1 alone 58.4 deg at ff, 85 C, 3.0 V, passives bcs, the least.
   * - L3
     - The sink units are out of saturation at every corner. At sf, -40 C the summing node sits at 0.298 V and VSREF at 0.210 V, each unit conducts about 5 uS, and OTA1's gain to the output is 18.5 instead of about 8.7 with saturated sinks. A unit reaches 99 percent of its master's current only above about 0.335 V, so the comment that it saturates at 0.13 V was wrong.
     - medium
     - None, for this reason: the master copies a replica cell at VSREF, so saturated units would pull each summing node down to VSREF, below their own 0.335 V; saturating them takes a summing node about 40 mV higher at sf, -40 C (0.298 V now) or a degeneration drop 40 mV smaller. The first takes VG room that THD at -40 C lacks (0.85 dB of room at tt and fs, out of reach at ff and sf); the second raises the degeneration's thermal noise, the largest share (34 percent at ss, 85 C). The doubled noise and offset gains are carried by the noise and offset rows instead. Accepted: those rows are met, so the fault is not in the pending list.
     - ``sensitivity`` at sf and the reviewer's sink deck at tt, sf and ss. The model bench measures the sinks' conductance on each summing node at every corner (``sink1_us``: 4.9 uS at tt, 34.7 uS at ss, 27.6 uS at sf, about 0 at ff) and its corner, noise and offset gains include it. In the sign-off run with OTA1's 4 uA tail: noise 39.60 uVrms at ss, 85 C (met), offset 3.37 mV sigma at sf (met), THD at -40 C -46.85 dB at tt and -46.88 dB at fs.
   * - L4
     - The offset section mixed runs of two netlists.
     - low
     - The section names its runs. The row runs its 30 samples at every corner in the sign-off run.
     - ``offset`` at sf: 4.61 mV sigma (30 samples, ten-finger netlist), 4.49 mV over the reviewer's first 13 samples of the present one.
   * - L5
     - pm_dm_int2 at ff is 58.3 deg, not the 62.6 deg written in the change.
     - low
     - Figure corrected. OTA2's pair stays at 1570/3.7.
     - ``stability`` at ff: 58.3 deg with every wire load.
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
