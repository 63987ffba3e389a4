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

## Results

Every figure below is from `signoff run --release` of both configurations, with the drawn core (`rarray`) as its extracted netlist in every filter bench and the other blocks as schematics with estimated wire loads. Each row shows its worst value over the five locked corners, the temperatures and supplies that it runs, and the room left to its limit.

| row | limit | worst | where | room | status |
|---|---|---|---|---|---|
| function_tt | -3.28 to -2.76 dB | -2.980 dB | tt | 0.22 dB | met |
| function | -7.2 to -1.2 dB | -2.843 dB | sf | 1.64 dB (-4.23 dB at fs, 2.97 dB from the lower limit) | met |
| trim | 1.94 to 2.06 kHz | 2.015 kHz | ff | 0.045 kHz | met |
| drift | 1.40 to 2.60 kHz | 1.566 kHz | ss, 85 C, 3.0 V | 0.166 kHz | met |
| vg_room (project's own) | at least 0 V | 0.028 V | ss, 85 C, 3.0 V | 0.028 V | met |
| thd | at most -46 dB | -44.20 dB | ff, -40 C | -1.80 dB | out of reach (met at tt, ss and fs) |
| thd_stretch | at most -55 dB | -44.20 dB | ff, -40 C | | stretch, not met |
| noise | at most 40 uVrms | 39.60 uVrms | ss, 85 C, cap bcs | 0.40 uVrms | met |
| offset | at most 8 mV sigma | 3.37 mV | sf, 30 samples | 4.63 mV | met at every corner |
| pm_dm_int1 | at least 55 deg | 67.6 deg | ff | 12.6 deg | met |
| pm_cm_int1 | at least 55 deg | 67.8 deg | sf | 12.8 deg | met |
| pm_dm_int2 | at least 55 deg | 58.0 deg | ff | 3.0 deg | met |
| pm_cm_int2 | at least 55 deg | 64.0 deg | sf | 9.0 deg | met |
| idd | at most 60 uA | 57.89 uA | tt | 2.11 uA | met |
| startup | at most 2 ms | 0.264 ms | fs | 1.74 ms | met |
| input_current (project's own) | at most 8.5 uA | 7.76 uA | ff | 0.74 uA | met |
| model | -3 to 3 % | +0.94 % | sf | 2.06 % | met at every corner (-0.15 to +0.94 %) |
| cell_thd (rarray) | at most -46 dB | -44.50 dB | ff, -40 C | -1.50 dB | out of reach |
| area.macro_mm2 (goal) | reported | 1.016 mm2 | | | printed by `make area`; the goals check cannot read it |

`signoff run --release` was run once on each configuration, on commit 1e0e079. Both ended in SIGNOFF FAIL, so this release is not signed off. On `signoff/rarray.toml` lock, DRC, LVS, PEX and the planted layout fault passed, and the spec check failed on cell_thd alone (-44.50 dB at ff, -40 C). On `signoff/lpf.toml` lock, 15 of the 16 rows and all three planted faults passed, the spec check failed on thd alone (-44.20 dB at ff, -40 C), and the goals check failed because it reads only the rows' own figures and never the area bench's (a fault of the tool, see `signoff/pending`). The release bars accept an open row only where the lock marks it out of reach, and the pending rows of thd, cell_thd and the crossing at ff, -40 C list the three attempts and the best figure that such a mark needs. The lpf run took 28.6 minutes of wall time and 158 CPU minutes on 8 cores with the model's records running beside it, and the rarray run 31 s. `.ci/run` runs the same checks without `--release`, where every failing item stands in `signoff/pending`, so both configurations end in SIGNOFF OPEN.

The drawn core is clean in KLayout DRC, matches in netgen and measures 291 um by 312 um. Every planted fault is caught: a bias pull drawn 1 um long (idd), the second integrator's capacitors drawn 436.1 um long instead of 476.1 um (model), the trim procedure's distance taken in linear gain (its own test) and the core's triode gates drawn on their drains (LVS). The Python model (`pearl_trim.model`) agrees with the transistors' trimmed corner within 1 percent at every corner. The design's levels, budgets and model are in `doc/design.rst`, the datasheet in `doc/datasheet.rst`, the review tables in `doc/design_review.rst` and the failures met on the way in `doc/failures.rst`. `make results` gives the same rows at tt alone.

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
| `pearl-trim-code gains.csv` | the production trim procedure: reads the measured 2 kHz gain of each code (a CSV file with the header code,gain_db) and prints the code nearest -3.01 dB, like `python3 -m pearl_trim.trim gains.csv` in the tree |
| `make test` | the unit tests (trim procedure, model, noise split, the benches' worst picks and readers, nodeset templates, rule measures, area, plot readers), the core's layout, the area figure, then `signoff run` whole on `signoff/rarray.toml` and `signoff/lpf.toml` |
| `make results` | the trimmed filter at tt: every bench through `signoff sim --corner tt`, then a results table |
| `make layout` | draws the resistor-cell core into `build/layout/rarray.gds` |
| `make layout-check` | KLayout DRC (main and extra rules), `layout/rules.py`, Magic extraction and netgen on the core |
| `make layout-picture` | renews `doc/rarray_layout.png` |
| `make crossings` | each block's shortest bench once at the crossings of the specification's ranges (outside CI) |
| `make shape` | the trimmed response against the ideal Butterworth at the five corners (outside CI) |
| `make area` | the macro's area from the drawn core and the other blocks' device areas (the goals check cannot read it, see signoff/pending) |
| `make records` | the model's records at the five corners (corner against code, THD against amplitude and frequency, noise spectrum) at each corner's own conditions, at 27 C and 3.3 V and at -40 C, gathered into `build/records/` (outside CI) |
| `make plots` | the datasheet's plots in `doc/` (response, THD against temperature, input noise density, corner against code) from shape, thd and noise runs in `build/plots/` (outside CI). The corner against code reads `build/records/trim/CORNER/codes.csv` from `make records` (or `RECORDS=folder`), and the script stops with a message while those tables are missing. |
| `make ota` | each OTA block's own loop and DC benches with model loads at the five corners |
| `make pwell` | the isolated p-well device check |
| `make nodeset` | extracts the drawn core and renews the operating-point seeds in `benches/nodeset.inc` after a netlist or layout change |

Every target first checks the tools (ngspice, signoff, the ihp-sg13g2 kit under PDK_ROOT) and installs gdstk for the kit's Python (`$PYTHON_EXE`), which the layout scripts use. `make plots` also installs matplotlib for `python3`. `.ci/run` runs the two set-up commands and then `make test` with an empty HOME.

## Files

| folder | contents |
|---|---|
| spice/ | the blocks (ota1, ota, rarray, tune, bias) and the top, lpf |
| benches/ | ngspice decks for the rows, the trim, noise, model, records and area command benches, the model's block decks (benches/model/), the noise split, the crossings configuration, the OTA block benches and the results table |
| pearl_trim/ | the production trim procedure and the Python model of the biquad |
| tables/ | gm/ID tables of the sg13_hv devices and their generator |
| layout/ | the resistor-cell core's layout script, the isolated p-well device, their check, the latch-up and wide-metal measures and the picture script |
| signoff/ | the sign-off configurations (lpf, and rarray for the drawn core), the locked limits and the pending list |
| doc/ | design notes, datasheet, review table, failure notes, the datasheet's plots and their script |
| tests/ | unit tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
