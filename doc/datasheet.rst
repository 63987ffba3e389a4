pearl-trim datasheet
====================

pearl-trim is an anti-alias low-pass hard macro for ECG and PPG channels on IHP SG13G2: a fully differential second-order Butterworth filter with a 2.00 kHz corner, set by one 5-bit trim code chosen at test. It runs from 3.0 to 3.6 V over -40 to 85 C on sg13_hv devices. Its resistors are two-transistor MOS linear resistor cells, so the filter needs no poly resistors and its corner follows the trim code.

Trim corrects only the corner. The output offset is untrimmed.

The figures in the tables below are from schematic simulations of the first circuit (ten-finger cells, before the drawn core and the noise sizing), and each names the ``signoff sim`` bench and corner that made it. The present netlist, with the drawn core extracted, is characterised over every corner in the README's results table, from the whole sign-off run.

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

Input pin current
~~~~~~~~~~~~~~~~~

Each input pin conducts its input cells' DC current into the macro, so the driver must source it. The current flows into INP and INN at every corner and code, and a driver that can only sink current cannot hold the input common mode at VCM. Size the driver to source 9.5 uA per pin. The DC figure at code 31 is held by the row input_current (at most 8.5 uA) in every sign-off run.

===========================================================  ========  ==================================
condition                                                    into INP  run
===========================================================  ========  ==================================
tt, 27 C, 3.3 V, trimmed code 13, inputs at VCM              5.02 uA   ``function --corner tt``
same, peak with the 0.8 Vpp 2 kHz tone                       5.62 uA   ``function --corner tt``
code 31, worst of five corners, -40 and 85 C, 3.0 and 3.6 V  8.17 uA   ``inputs`` at every corner (fs)
same, with the peak of a full-scale tone                     9.2 uA    estimate, 12 percent more as at tt
===========================================================  ========  ==================================

The driver's source resistance adds to the 330 kOhm input cells and carries this current. At most 2 kOhm per side is allowed: that moves the input common mode by less than 20 mV at the highest current and the DC gain by less than 0.06 dB.

Operation
---------

The code is chosen once at test, at 27 C and 3.3 V, and held in the application. The production trim procedure reads the measured gain at 2 kHz of every code and returns the code whose gain is nearest -3.01 dB (the lower code on a tie)::

    python3 -m pearl_trim.trim gains.csv

The file has a header ``code,gain_db`` and one row for each of the 32 codes. A missing, repeated or out-of-range code, a value that is not a number, and an empty file are refused with a message and a non-zero exit, and then no code is printed.

Characteristics at tt
---------------------

tt, 27 C, 3.3 V, passives typical, IREF 1 uA, driver 1 kOhm per side, 10 pF on each output, code from the production trim (13).

.. list-table::
   :header-rows: 1

   * - row
     - run
     - limit
     - value at tt
     - unit
     - status
   * - function_tt
     - ``function --corner tt``
     - at least -3.28, at most -2.76
     - -2.9222
     - dB
     - met on the schematic
   * - function
     - ``function --corner tt``
     - at least -7.2, at most -1.2
     - -2.9222
     - dB
     - met on the schematic
   * - trim
     - ``trim --corner tt``
     - at least 1.94, at most 2.06
     - 2.0041 (worst of cap bcs and wcs)
     - kHz
     - met on the schematic
   * - drift
     - ``drift --corner tt``
     - at least 1.4, at most 2.6
     - 1.8083 to 2.1165 (worst at temp=85 vdd=3.0)
     - kHz
     - met on the schematic
   * - vg_room
     - ``drift --corner tt``
     - at least 0
     - 0.38103 to 0.87311 (worst at temp=85 vdd=3.0)
     - V
     - met on the schematic
   * - thd
     - ``thd --corner tt``
     - at most -46
     - -54.021 to -42.853 (worst at temp=-40)
     - dB
     - missed on the schematic
   * - thd_stretch
     - ``thd --corner tt``
     - at most -55
     - -54.021 to -42.853 (worst at temp=-40)
     - dB
     - missed on the schematic (stretch)
   * - noise
     - ``noise --corner tt``
     - at most 40
     - 45.086
     - uVrms
     - missed on the schematic
   * - offset
     - ``offset --corner tt``
     - at most 8
     - 6.5981 (sigma of 30 samples)
     - mV
     - met on the schematic
   * - pm_dm_int1
     - ``stability --corner tt``
     - at least 55
     - 104.72
     - deg
     - met on the schematic
   * - pm_cm_int1
     - ``stability --corner tt``
     - at least 55
     - 60.224
     - deg
     - met on the schematic
   * - pm_dm_int2
     - ``stability --corner tt``
     - at least 55
     - 88.007
     - deg
     - met on the schematic
   * - pm_cm_int2
     - ``stability --corner tt``
     - at least 55
     - 66.158
     - deg
     - met on the schematic
   * - idd
     - ``supply --corner tt``
     - at most 60
     - 58.215
     - uA
     - met on the schematic
   * - startup
     - ``startup --corner tt``
     - at most 2
     - 0.20184
     - ms
     - met on the schematic
   * - input_current
     - ``inputs --corner tt``
     - at most 8.5
     - 8.1369
     - uA
     - met on the schematic
   * - model
     - none
     - at least -3, at most 3
     - not built
     - %
     - pending

Limits are the specification's. The rows are held at every corner by ``signoff run signoff/lpf.toml``; the rows not met yet stand in ``signoff/pending``.

Levels
------

See the level table in ``doc/design.rst``. At tt the triode gates sit at VG = 2.57 V, the summing nodes at 0.39 V and VCM at 1.32 V.
