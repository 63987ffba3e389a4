pearl-trim datasheet
====================

pearl-trim is an anti-alias low-pass hard macro for the ECG and PPG channels of a wearable monitor chip on IHP SG13G2. It is a fully differential second-order Butterworth filter with a 2.00 kHz corner, built as a MOSFET-C Tow-Thomas biquad on sg13_hv devices, and it runs from 3.0 to 3.6 V over -40 to 85 C. Its resistors are two-transistor MOS linear resistor cells whose gate level comes from a replica stack fed by a 5-bit current DAC, so one code, chosen once at test, sets the corner.

Trim corrects only the corner. The output offset is untrimmed.

Every figure below names the run that made it and says whether it comes from the extracted layout (the resistor-cell core ``rarray`` and the first integrator's OTA ``ota1`` as their extracted netlists, the other blocks as schematics with estimated wire loads), from the schematic alone or from the Python model. "Sign-off run" means ``signoff run signoff/lpf.toml`` at the five locked corners, as ``.ci/run`` runs it.

Pins
----

==========  ===============  ==========================  ==================================================
pin         direction        level                       function
==========  ===============  ==========================  ==================================================
VDD         supply           3.0 to 3.6 V                all circuits, every n-well and nBuLay
VSS         ground           0 V                         substrate
IREF        current input    1.0 uA into the pin         reference of every bias current
INP, INN    analog input     VCM +/- 0.2 V each          filter input, 0.8 Vpp differential full scale
OUTP, OUTN  analog output    VCM +/- 0.2 V each          low-pass output, up to 10 pF each to VSS
VCM         analog output    1.2 to 1.5 V                common-mode level for the driving stage, gate load only
TRIM[4:0]   static input     VSS or VDD                  corner code, binary, a higher code gives a higher corner
==========  ===============  ==========================  ==================================================

Operating conditions
--------------------

=====================================  ========================================
condition                              range
=====================================  ========================================
supply VDD                             3.0 to 3.6 V
junction temperature                   -40 to 85 C
reference current into IREF            1.0 uA, constant
input common mode                      VCM, from the macro's own VCM pin
input signal                           up to 0.8 Vpp differential
driver source resistance               at most 2 kOhm per side, sourcing current
output load                            at most 10 pF per pin to VSS, no resistive load
trim pins                              driven to VSS or VDD, static
=====================================  ========================================

Characteristics
---------------

The table gives each row of the specification at its worst corner in the sign-off run, with the drawn core and OTA1 extracted, and the room left to its limit. The corners are tt (27 C, 3.3 V), ss (-40 C, 3.0 V, passives wcs), ff (85 C, 3.6 V, passives bcs), sf (-40 C, 3.0 V, passives bcs) and fs (85 C, 3.0 V, passives wcs). Rows marked with a temperature or supply also run at both ends of that range at every corner. The code is always the one that the production trim picks at 27 C and 3.3 V.

===================================================  ====================  ===================  =================================  ===========  ==============
characteristic                                       limit                 worst                where                              room         source
===================================================  ====================  ===================  =================================  ===========  ==============
corner after trim, 27 C, 3.3 V, either cap end       1.94 to 2.06 kHz      1.984 kHz            sf                                 0.044 kHz    extracted
corner with the code held, -40 to 85 C, 3.0/3.6 V    1.40 to 2.60 kHz      2.506 kHz            ff, -40 C, 3.6 V                   0.094 kHz    extracted
gain at 2 kHz, tt                                    -3.28 to -2.76 dB     -2.866 dB            tt                                 0.106 dB     extracted
gain at 2 kHz, every corner                          -7.2 to -1.2 dB       -1.838 dB            sf                                 0.64 dB      extracted
THD, 0.8 Vpp, 500 Hz, -40 and 85 C                   at most -46 dB        -46.68 dB            sf, -40 C                          0.68 dB      extracted
input noise, 10 Hz to 2 kHz                          at most 40 uVrms      39.65 uVrms          ss, 85 C, cap bcs                  0.35 uVrms   extracted
output offset, sigma of 30 samples                   at most 8 mV          3.90 mV              sf                                 4.10 mV      extracted
phase margin, OTA1 differential loop                 at least 55 deg       67.6 deg             ff                                 12.6 deg     extracted
phase margin, OTA1 common-mode loop                  at least 55 deg       66.6 deg             sf                                 11.6 deg     extracted
phase margin, OTA2 differential loop                 at least 55 deg       58.2 deg             ff                                 3.2 deg      extracted
phase margin, OTA2 common-mode loop                  at least 55 deg       63.8 deg             sf                                 8.8 deg      extracted
phase margin, replica regulation loop, -40/85 C      at least 55 deg       73.1 deg             ff, 85 C                           18.1 deg     extracted
phase margin, summing-level follower, -40/85 C       at least 55 deg       70.7 deg             sf, 85 C                           15.7 deg     extracted
supply current, tt                                   at most 60 uA         58.67 uA             tt                                 1.33 uA      extracted
start-up after a 10 us supply ramp                   at most 2 ms          0.606 ms             sf, -40 C, IREF 0.3 ms late        1.394 ms     extracted
input pin current at code 31                         at most 8.5 uA        7.68 uA              fs                                 0.82 uA      extracted
phase margin, drawn OTA1 alone, -40/85 C             at least 55 deg       56.9 deg             sf, 85 C                           1.9 deg      extracted
model corner against the transistors                 -3 to 3 %             +0.74 %              sf                                 2.26 %       model
===================================================  ====================  ===================  =================================  ===========  ==============

THD meets its limit at every corner at both ends of the temperature range. The worst points are the fast, cold corners, where the cells' window is narrowest: -46.68 dB at sf and -47.42 dB at ff, both at -40 C. The DAC's shaping current raises the stack current there by about 29 percent at the low codes that those corners trim to (design notes, section DAC slope against code). The stretch limit of -55 dB is met only at 85 C (-55.38 dB at ff and better elsewhere). ``doc/thd_temperature.png`` shows THD against temperature at each corner on the netlist before the shaping (``thd --corner tt,ss,ff,sf,fs --at temp=-40,-10,27,55,85``, extracted), where ff and sf met the limit from about -20 C upwards; it was not run again with the shaping.

.. image:: thd_temperature.png

The trimmed response at every corner, against the ideal Butterworth with the same -3.01 dB point, is in ``doc/response.png`` (``shape --corner tt,ss,ff,sf,fs``, extracted). Up to twice the corner it deviates from the ideal by at most 0.99 dB (ss), with at most 0.114 dB of peaking. Above about 100 kHz the OTAs no longer hold their summing nodes, and the response levels off at -46 dB (ff) to -61 dB (ss) between about 100 and 400 kHz, where the ideal filter is far lower. The stopband is not a row of the specification.

.. image:: response.png

The input-referred noise density is in ``doc/noise_spectrum.png`` (``noise --corner tt,ss --at temp=85``, both capacitor ends, extracted).

.. image:: noise_spectrum.png

Trim
----

The code is chosen once at test, at 27 C and 3.3 V, and held in the application. For each of the 32 codes the tester applies a 2 kHz differential tone and measures the gain from the inputs to the outputs in dB. The production trim procedure reads those gains and returns the code whose gain is nearest -3.01 dB, the lower code on a tie::

    pearl-trim-code gains.csv

The input file is plain CSV with the header ``code,gain_db`` and one row for each code from 0 to 31, in any order, as in ``tests/cases/trim_typical.csv``::

    code,gain_db
    0,-4.95
    1,-4.83
    ...
    31,-1.23

A missing, repeated or out-of-range code, a gain that is not a finite number, a blank line inside the table and an empty file are refused with a message and exit status 1, and then no code is printed. Otherwise the procedure prints ``trim_code`` and the gain that it picked, and then judges the die. The picked gain must lie between -3.283 and -2.761 dB, the 2 kHz gains of a second-order Butterworth response with its corner at 1.94 and at 2.06 kHz, and the gain must rise strictly from each code to the next. Equal neighbours are refused, because one DAC step moves the 2 kHz gain by about 0.1 dB and a stuck DAC bit gives pairs of equal gains. Distances to -3.01 dB are compared after rounding to 1e-6 dB, so two codes that are equally near in the table's decimal figures tie, and the lower code is taken.

======  ===============================================================  ==================================================
status  meaning                                                          tester action
======  ===============================================================  ==================================================
0       code picked, its gain inside the window, gain rising with code   program the printed code
1       table unreadable, no code printed                                correct the gain file or the data path
2       command line not understood                                      correct the test program
3       picked gain outside -3.283 to -2.761 dB, code printed            reject the die, no code holds its corner
4       gain does not rise with code, code printed                       reject the die, its DAC or the measurement is faulty
======  ===============================================================  ==================================================

Every status other than 0 comes with a one-line message on standard error. A die that misses the window gets status 3 even when its gain also does not rise, so a die with no output (every code near -80 dB) ends with status 3.

Picking by the 2 kHz gain sets the -3 dB corner, because the DC gain stays within 0.05 dB of 0 dB. Trim corrects only the corner: the output offset, the THD and the noise are not trimmed, and the code is not re-chosen over temperature or supply.

The code range covers every process corner with cap_cmim at either end of its spread. The model's corner against code at 27 C and 3.3 V (``make records``, model from block runs on the extracted core, each corner with its own cap_cmim end) is in ``doc/corner_code.png``:

======  ==========  ==========  =============  ============
corner  code 0      code 31     trimmed code   largest step
======  ==========  ==========  =============  ============
tt      1.651 kHz   2.434 kHz   12             1.86 %
ss      1.388 kHz   2.037 kHz   29             1.84 %
ff      1.954 kHz   2.878 kHz   2              1.82 %
sf      1.784 kHz   2.610 kHz   7              1.82 %
fs      1.540 kHz   2.290 kHz   18             1.89 %
======  ==========  ==========  =============  ============

The trim bench (transistors, extracted) picks codes 2 to 29 over the five corners and both capacitor ends, and its trimmed corners lie between 1.984 and 1.994 kHz in the sign-off run. With the code held, the corner moves with temperature and supply to between 1.565 kHz (ss, 85 C, 3.0 V) and 2.505 kHz (ff, -40 C, 3.6 V) in the sign-off run's drift bench. The top end is the DAC's shaping at the fast, cold corners.

.. image:: corner_code.png

Input pin current
-----------------

Each input pin conducts its input cells' DC current into the macro, so the driver must source it, and a driver that can only sink current cannot hold the input common mode at VCM. The current is largest at code 31, at the cold corners and at the high supply. The row input_current holds it at every corner at -40 and 85 C and at 3.0 and 3.6 V: the largest is 7.68 uA (fs, sign-off run, extracted), against a limit of 8.5 uA. At tt with the trimmed code each pin takes about 4.9 uA, and the peak of a full-scale tone adds about 12 percent. Size the driver to source 9.5 uA per pin. The driver's source resistance carries this current, so at most 2 kOhm per side is allowed: that moves the input common mode by less than 20 mV and the DC gain by less than 0.06 dB.

Integration
-----------

The figures that the chip's integrator needs, at the trimmed code, with the drawn core extracted and the other blocks as schematics. They were run before OTA1 was drawn and before the summing level's divider went to 11.4 MOhm, and were not run again since, so the supply currents here are about 0.5 uA above the present netlist's (58.67 uA at tt in the sign-off run). Each is the worst of the five corners at the corner's own conditions unless the table says otherwise.

========================================  ====================================================  ===========================
quantity                                  value                                                 run
========================================  ====================================================  ===========================
input impedance, differential, 100 Hz     586 kOhm (ss) to 778 kOhm (ff), 652 kOhm at tt        ``make integration``
DC current into each input pin            4.91 uA at tt, 6.40 uA at ss; at most 8.5 uA at       ``supply`` at the five
                                          code 31 over -40 to 85 C and 3.0 to 3.6 V (row         corners, input_current row
                                          input_current)
supply current IDD                        59.16 uA at tt, 77.15 uA at ss (-40 C, 3.0 V), the     ``supply`` at the five
                                          largest over the corners                              corners
macro's total current, IDD + 2 pins       68.98 uA at tt, 89.95 uA at ss                        ``supply`` at the five
                                                                                                corners
IREF                                      1.0 uA into the pin; the trim absorbs its error at    ``make integration``
                                          test. The corner then moves by 0.34 (ss) to 0.65
                                          (ff) percent for each percent that IREF moves
output drive                              10 pF to VSS on each output, no resistive load        every bench's load
supply rejection, differential output     at most -110.3 dB at 100 Hz, -87.6 dB at 2 kHz,       ``make psrr``
per volt of VDD                           -89.2 dB at 100 kHz, -72.0 dB at 1 MHz
supply rejection, common-mode output      at most -7.4 dB at 100 Hz and 2 kHz, -11.8 dB at      ``make psrr``
per volt of VDD                           100 kHz, -6.1 dB at 1 MHz
========================================  ====================================================  ===========================

The differential supply rejection comes only from the extracted core's own asymmetry, because the schematics are symmetric and mismatch is not simulated in that bench, so a real die rejects less. The common-mode output follows VCM, which is a fraction of VDD, and the next stage must reject it.

The stopband is not flat. The smallest attenuation of the band that an ADC sampling at a given rate folds onto 0 to 2 kHz (the response from rate - 2 kHz to rate + 2 kHz, against the passband) is, over the five corners:

================  ===================  ===========
sample rate       least attenuation    corner
================  ===================  ===========
16 kHz            33.1 dB              sf
32 kHz            45.4 dB              sf
64 kHz            53.7 dB              ff
128 kHz           49.7 dB              ff
256 kHz           47.2 dB              ff
512 kHz           55.3 dB              tt
================  ===================  ===========

Above about 100 kHz the OTAs no longer hold their summing nodes and the response levels off, so a faster ADC gains little from its rate, and one at 64 kHz or above sees at least 47 dB of rejection from this macro alone.

For the trim at test the tester applies a 2 kHz differential tone of at most 0.8 Vpp at the input common mode VCM and measures the differential gain. After a code change VG settles within 23 us (11.8 us at ss to 22.3 us at ff, for a one-step change of bit 0, ``make integration``), and the filter's own response to the change decays with its poles' time constant of 113 us, so the gain is read no earlier than 1 ms after the change. One code step moves the 2 kHz gain by about 0.1 dB, so the gain must be resolved to 0.01 dB for the nearest code to be picked reliably.

Model
-----

The Python model (``pearl_trim.model``, installed with the package) computes the trimmed biquad from its parts: the cells' K, VT and n, the tuning block's levels at the code, the integrating capacitors and each OTA's gain in its integrator, all from short block runs at the same corner (``benches/model_bench.py``). It agrees with the transistors' corner at the trimmed code within -0.15 to +0.75 percent at the five corners (model bench in the sign-off run), against the specification's 3 percent. Its equations and block runs are in the design notes, section Model.

The model also gives THD against amplitude and frequency, the corner against code and the noise spectrum, which are too long for the sign-off run (``make records``, design notes section Model, Records). The records below and the corner-against-code table above are from the netlist before the DAC's shaping and were not run again; at 27 C the shaping current is at most 0.12 nA over the corners (shaper bench), so the code table still holds, while the -40 C figures do not. Its THD at 0.8 Vpp and 500 Hz follows the transistors' within 0.4 dB at every corner, for example -44.23 dB against -44.20 dB at ff, -40 C. At that point THD rises by about 12 dB for each doubling of the amplitude (-55.9 dB at 0.4 Vpp, -40.4 dB at 1.0 Vpp), and at 0.8 Vpp it is worst at 500 Hz of the frequencies run (-57.2 dB at 100 Hz, -45.8 dB at 1 kHz, -55.0 dB at 2 kHz). Its input noise comes within 1 to 3 percent of the noise bench's.

Area
----

The macro takes about 1.06 mm2 (``make area``). Two blocks are drawn: the resistor-cell core measures 291.3 um by 312.2 um (0.091 mm2) and OTA1 361.8 um by 352.5 um (0.128 mm2), its Miller capacitors included. The rest is an estimate from the schematics: the integrating capacitors and the tuning block's take 0.725 mm2 of plate, and the second OTA, tuning block, shaping generator and bias 0.033 mm2 of device area, counted at three times that when drawn. The drawn blocks are in ``doc/rarray_layout.png`` and ``doc/ota1_layout.png``.

.. image:: rarray_layout.png

.. image:: ota1_layout.png
