# pearl-trim

pearl-trim is a production-trimmed anti-alias low-pass hard macro for the ECG and PPG channels of a wearable monitor chip on IHP SG13G2. It is a fully differential MOSFET-C Tow-Thomas biquad, second-order Butterworth with a 2.00 kHz corner, on sg13_hv devices from 3.0 to 3.6 V and -40 to 85 C. Its resistors are two-transistor MOS linear resistor cells whose gate level VG comes from a replica stack fed by a 5-bit current DAC, so one code, picked at test, sets the corner. Trim corrects only the corner. Offset is untrimmed.

```
             R1 cells          C1                R2 cells          C2
INP/INN ---[==]---+-----||-----+   V1     +---[==]---+-----||-----+
                  |            |          |          |            |
                  +--|OTA1|----+----------+          +--|OTA2|----+---- OUTP/OUTN
                  |                       |          |            |
                  +---[==] RQ cells ------+          |            |
                  +---[==] R3 cells, crossed --------|------------+
                  |                                  |
               sinks 1                            sinks 2
TRIM[4:0] -> DAC -> replica stack -> VG (triode gates), VCM tap
VDD ratio -> VSREF follower; replica cell -> sinks and OTA output loads
IREF -> bias mirrors -> OTAs, DAC, tuning generator
```

## Results at tt

Schematic netlists (no extracted layout yet), each row from `signoff sim signoff/lpf.toml BENCH --corner tt` as run by `make results`. Rows with a list of temperatures or supplies show their worst value and range. The same rows at the other four corners are run by `make test`.

| row | run | limit | value at tt | unit | status |
|---|---|---|---|---|---|
| function_tt | `function --corner tt` | at least -3.28, at most -2.76 | -2.9222 | dB | met on the schematic |
| function | `function --corner tt` | at least -7.2, at most -1.2 | -2.9222 | dB | met on the schematic |
| trim | `trim --corner tt` | at least 1.94, at most 2.06 | 2.0041 (worst of cap bcs and wcs) | kHz | met on the schematic |
| drift | `drift --corner tt` | at least 1.4, at most 2.6 | 1.8083 to 2.1165 (worst at temp=85 vdd=3.0) | kHz | met on the schematic |
| vg_room | `drift --corner tt` | at least 0 | 0.38103 to 0.87311 (worst at temp=85 vdd=3.0) | V | met on the schematic |
| thd | `thd --corner tt` | at most -46 | -54.021 to -42.853 (worst at temp=-40) | dB | missed on the schematic |
| thd_stretch | `thd --corner tt` | at most -55 | -54.021 to -42.853 (worst at temp=-40) | dB | missed on the schematic (stretch) |
| noise | `noise --corner tt` | at most 40 | 45.086 | uVrms | missed on the schematic |
| offset | `offset --corner tt` | at most 8 | 6.5981 (sigma of 30 samples) | mV | met on the schematic |
| pm_dm_int1 | `stability --corner tt` | at least 55 | 104.72 | deg | met on the schematic |
| pm_cm_int1 | `stability --corner tt` | at least 55 | 60.224 | deg | met on the schematic |
| pm_dm_int2 | `stability --corner tt` | at least 55 | 88.007 | deg | met on the schematic |
| pm_cm_int2 | `stability --corner tt` | at least 55 | 66.158 | deg | met on the schematic |
| idd | `supply --corner tt` | at most 60 | 58.215 | uA | met on the schematic |
| startup | `startup --corner tt` | at most 2 | 0.20184 | ms | met on the schematic |
| input_current | `inputs --corner tt` | at most 8.5 | 8.1369 | uA | met on the schematic |
| model | none | at least -3, at most 3 | not built | % | pending |

Over the five corners, the whole `signoff run` (schematic) meets every row but thd and noise: trim 1.979 to 2.008 kHz, drift 1.787 to 2.180 kHz, function -3.97 to -2.92 dB, phase margins at least 56.3 degrees (pm_cm_int1 at sf), start-up at most 0.21 ms and input current at most 8.17 uA. THD reaches -39.9 dB at ff and -40 C, and noise 56.7 uVrms at sf.

Not built yet, and listed in `signoff/pending`: the drawn rarray core with its DRC, LVS and extracted netlist, the Python model and its row, the area figure, the crossings run and the four planted faults. The THD and noise rows are not met yet. The design's levels and budgets are in `doc/design.rst`, the datasheet in `doc/datasheet.rst`, the review table in `doc/design_review.rst` and the failures met on the way in `doc/failures.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs every bench at the five locked corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Use

| command | what it does |
|---|---|
| `make test` | the unit tests (trim procedure, noise split, rule measures), the core's layout, then `signoff run` whole on `signoff/rarray.toml` and `signoff/lpf.toml` |
| `make results` | the trimmed filter at tt: every bench through `signoff sim --corner tt`, then a results table |
| `make layout` | draws the resistor-cell core into `build/layout/rarray.gds` |
| `make layout-check` | KLayout DRC (main and extra rules), `layout/rules.py`, Magic extraction and netgen on the core |
| `make layout-picture` | renews `doc/rarray_layout.png` |
| `make crossings` | each block's shortest bench once at the crossings of the specification's ranges (outside CI) |
| `make shape` | the trimmed response against the ideal Butterworth at the five corners (outside CI) |
| `make ota` | each OTA block's own loop and DC benches with model loads at the five corners |
| `make pwell` | the isolated p-well device check |
| `make nodeset` | renews `benches/nodeset.inc` after a netlist change |

Every target first checks the tools (ngspice, signoff, the ihp-sg13g2 kit under PDK_ROOT) and installs gdstk for the kit's Python (`$PYTHON_EXE`), which the layout scripts use. `.ci/run` also installs the Debian packages (make, python3, pip, git) and numpy, and calls `make test` with an empty HOME.

The production trim procedure reads the measured 2 kHz gain of each code and prints the code nearest -3.01 dB:

    python3 -m pearl_trim.trim gains.csv

## Files

| folder | contents |
|---|---|
| spice/ | the blocks (ota1, ota, rarray, tune, bias) and the top, lpf |
| benches/ | ngspice decks for the rows, the trim and noise command benches, the noise split, the crossings configuration, the OTA block benches and the results table |
| pearl_trim/ | the production trim procedure |
| tables/ | gm/ID tables of the sg13_hv devices and their generator |
| layout/ | the resistor-cell core's layout script, the isolated p-well device, their check, the latch-up and wide-metal measures and the picture script |
| signoff/ | the sign-off configurations (lpf, and rarray for the drawn core), the locked limits and the pending list |
| doc/ | design notes, datasheet, review table and failure notes |
| tests/ | unit tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
