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
shaping generator (PTAT - CTAT, zero above 26 C) -> DAC offset line up, unit line down at cold
```

## Results

Every figure below is from the sign-off run of `.ci/run` on a clean clone of this netlist (`signoff run` on `signoff/lpf.toml`, `signoff/rarray.toml` for cell_thd and `signoff/ota1.toml` for ota1_pm), with the two drawn blocks, the resistor-cell core (`rarray`) and the first integrator's OTA (`ota1`), as their extracted netlists in every filter bench and the other blocks as schematics with estimated wire loads. Each row shows its worst value over the five locked corners, the temperatures and supplies that it runs, and the room left to its limit.

| row | limit | worst | where | room | status |
|---|---|---|---|---|---|
| function_tt | -3.28 to -2.76 dB | -2.866 dB | tt | 0.106 dB | met |
| function | -7.2 to -1.2 dB | -1.838 dB | sf | 0.64 dB (-4.24 dB at fs, 2.96 dB from the lower limit) | met |
| function_cm (project's own) | -7.2 to -1.2 dB | -3.135 dB | tt, inputs 50 mV above VCM | 2.94 dB | met |
| trim | 1.94 to 2.06 kHz | 1.984 kHz | sf | 0.044 kHz | met |
| drift | 1.40 to 2.60 kHz | 1.566 kHz and 2.506 kHz | ss, 85 C, 3.0 V and ff, -40 C, 3.6 V | 0.166 kHz and 0.094 kHz | met |
| vg_room (project's own) | at least 0 V | 0.029 V | ss, 85 C, 3.0 V | 0.029 V | met |
| thd | at most -46 dB | -46.68 dB | sf, -40 C | 0.68 dB (-47.42 dB at ff, -40 C) | met at every corner |
| thd_stretch | at most -55 dB | -46.68 dB | sf, -40 C | | stretch, not met (met at 85 C at every corner) |
| noise | at most 40 uVrms | 39.65 uVrms | ss, 85 C, cap bcs | 0.35 uVrms | met |
| offset | at most 8 mV sigma | 3.90 mV | sf, 30 samples | 4.10 mV | met at every corner (3.54 mV at sf with OTA1 as its schematic) |
| pm_dm_int1 | at least 55 deg | 67.6 deg | ff | 12.6 deg | met |
| pm_cm_int1 | at least 55 deg | 66.6 deg | sf | 11.6 deg | met |
| pm_dm_int2 | at least 55 deg | 58.2 deg | ff | 3.2 deg | met |
| pm_cm_int2 | at least 55 deg | 63.8 deg | sf | 8.8 deg | met |
| pm_replica | at least 55 deg | 73.1 deg | ff, 85 C | 18.1 deg | met at both temperature ends |
| pm_vsref | at least 55 deg | 70.7 deg | sf, 85 C | 15.7 deg | met at both temperature ends |
| shaper_loop (project's own) | at most 0 dB | -4.94 dB | sf | 4.94 dB | met, no crossing |
| idd | at most 60 uA | 58.67 uA | tt | 1.33 uA | met |
| startup | at most 2 ms | 0.606 ms | sf, -40 C, IREF 0.3 ms late | 1.394 ms | met, IREF present and late at both temperature ends |
| input_current (project's own) | at most 8.5 uA | 7.68 uA | fs | 0.82 uA | met |
| model | -3 to 3 % | +0.74 % | sf | 2.26 % | met at every corner (-0.16 to +0.74 %) |
| cell_thd (rarray) | at most -46 dB | -44.50 dB | ff, -40 C | -1.50 dB | open: the cell-pair bench holds the stack current flat (signoff/pending); -45.27 dB at fs, -40 C |
| ota1_pm (ota1) | at least 55 deg | 56.94 deg | sf, 85 C | 1.94 deg | met at both temperature ends, extracted OTA1 alone in its integrator |
| area.macro_mm2 (goal) | reported | 1.055 mm2 | | | printed by `make area`; the goals check cannot read it |

`.ci/run` on a clean clone of commit 406ba4e took 53.7 minutes (3221 s for `make test`), of which the filter's spec rows took 2786 s and its planted faults 246 s, with rarray and lpf at SIGNOFF OPEN and ota1 at SIGNOFF PASS. That is over the 30-minute aim, which the run of commit 302c703 met (28.9 minutes) before OTA1 was extracted. The extracted OTA1 adds 682 devices, 512 of them the input pair's 10/5 fingers, to the filter's 1145, and every reset of a trim search sets up all of them again (about 4 s a reset, design notes section Bench run time). `.ci/run` runs every check of the three configurations without `--release`, where every failing item stands in `signoff/pending`. No release was cut from this netlist.

Two blocks are drawn. The resistor-cell core is clean in KLayout DRC and the antenna deck, matches in netgen and measures 291 um by 312 um. It is drawn mirror-symmetric and not yet common-centroid: a common-centroid redraw met every matching measure but took the noise row past its limit, so it is not in use (signoff/pending, design notes section Common-centroid redraw). OTA1 is clean in DRC and the antenna deck, matches in netgen, measures 362 um by 353 um with its Miller capacitors, has its input pair as a common-centroid quad, and is signed off on its own with ota1_pm. Every planted fault is caught: a bias pull drawn 1 um long (idd), the second integrator's capacitors drawn 436.1 um long instead of 476.1 um (model), the trim procedure's distance taken in linear gain (its own test), the core's triode gates drawn on their drains (LVS) and one finger of each row of OTA1's input quad drawn on the other half's gate (LVS). The Python model (`pearl_trim.model`) agrees with the transistors' trimmed corner within 1 percent at every corner. The design's levels, budgets and model are in `doc/design.rst`, the datasheet in `doc/datasheet.rst`, the review tables in `doc/design_review.rst` and the failures met on the way in `doc/failures.rst`. `make results` gives the same rows at tt alone.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs every bench at the five locked corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Set-up

Two commands, run as root from the project's root, set up a fresh Debian machine that already has `signoff`, ngspice and the ihp-sg13g2 kit:

    apt-get update && apt-get install -y make python3 python3-pip git
    python3 -m pip install --break-system-packages .

The second installs the package `pearl_trim` with numpy and scipy, and the command `pearl-trim-code`. Debian 12 and later mark the system Python as externally managed, which is why pip needs `--break-system-packages`. An editable install (`-e .`) suits work on the package, and the extra `plots` (`.[plots]`) adds matplotlib.

## Use

| command | what it does |
|---|---|
| `pearl-trim-code gains.csv` | the production trim procedure: reads the measured 2 kHz gain of each code (a CSV file with the header code,gain_db) and prints the code nearest -3.01 dB, like `python3 -m pearl_trim.trim gains.csv` in the tree; it exits with status 3 when that code's gain misses -3.283 to -2.761 dB and 4 when the gain does not rise with code (datasheet, section Trim) |
| `make test` | the unit tests (trim procedure, model, noise split, the benches' worst picks and readers, nodeset templates, rule and matching measures, area, plot readers), the drawn blocks' layouts, the area figure, then `signoff run` whole on `signoff/rarray.toml`, `signoff/ota1.toml` and `signoff/lpf.toml` |
| `make results` | the trimmed filter at tt: every bench through `signoff sim --corner tt`, then a results table |
| `make layout` | draws the resistor-cell core into `build/layout/rarray.gds` and OTA1 into `build/layout/ota1.gds` |
| `make layout-check` | KLayout DRC (main and extra rules), the antenna deck, `layout/rules.py` (latch-up, wide metal, centroids and track resistance), Magic extraction and netgen on the core and on OTA1 |
| `make layout-picture` | renews `doc/rarray_layout.png` and `doc/ota1_layout.png` |
| `make crossings` | each block's shortest bench once at the crossings of the specification's ranges (outside CI) |
| `make shape` | the trimmed response against the ideal Butterworth at the five corners (outside CI) |
| `make area` | the macro's area from the drawn core and the other blocks' device areas (the goals check cannot read it, see signoff/pending) |
| `make records` | the model's records at the five corners (corner against code, THD against amplitude and frequency, noise spectrum) at each corner's own conditions, at 27 C and 3.3 V and at -40 C, gathered into `build/records/` (outside CI) |
| `make plots` | the datasheet's plots in `doc/` (response, THD against temperature, input noise density, corner against code) from shape, thd and noise runs in `build/plots/` (outside CI). The corner against code reads `build/records/trim/CORNER/codes.csv` from `make records` (or `RECORDS=folder`), and the script stops with a message while those tables are missing. |
| `make ota` | each OTA block's own loop and DC benches with model loads at the five corners |
| `make pwell` | the isolated p-well device check |
| `make headroom` | each summing node's gap to VSREF and each sink unit's room above saturation, on the core's schematic at the five corners and both temperature ends (outside CI) |
| `make psrr` | the differential and common-mode output per volt of VDD at 100 Hz, 2 kHz, 100 kHz and 1 MHz at the five corners (outside CI) |
| `make integration` | input impedance, alias rejection at ADC sample rates, the corner's sensitivity to IREF and the settling after a code step at the five corners (outside CI) |
| `make shaper` | the shaping generator alone at the five corners: its currents, T0, alpha, core loop and start-up from the unpowered state (outside CI, except the loop's row) |
| `make nodeset` | extracts the drawn blocks and renews the operating-point seeds in `benches/nodeset.inc` after a netlist or layout change |

Every target first checks the tools (ngspice, signoff, the ihp-sg13g2 kit under PDK_ROOT) and installs gdstk for the kit's Python (`$PYTHON_EXE`), which the layout scripts use. `make plots` also installs matplotlib for `python3`. `.ci/run` runs the two set-up commands and then `make test` with an empty HOME.

## Files

| folder | contents |
|---|---|
| spice/ | the blocks (ota1, ota, rarray, tune, shaper, bias) and the top, lpf |
| benches/ | ngspice decks for the rows, the trim, noise, model, records and area command benches, the model's block decks (benches/model/), the noise split, the crossings configuration, the OTA block benches and the results table |
| pearl_trim/ | the production trim procedure and the Python model of the biquad |
| tables/ | gm/ID tables of the sg13_hv devices and their generator |
| layout/ | the layout scripts of the resistor-cell core and OTA1, the isolated p-well device, their check, the latch-up, wide-metal and matching measures and the picture script |
| signoff/ | the sign-off configurations (lpf, and rarray and ota1 for the drawn blocks), the locked limits and the pending list |
| doc/ | design notes, datasheet, review table, failure notes, the datasheet's plots and their script |
| tests/ | unit tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
