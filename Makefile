PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BENCHES = function trim drift thd noise offset stability supply startup inputs

.PHONY: setup results test unit signoff area records nodeset pwell layout layout-check layout-picture ota crossings shape plots headroom psrr integration shaper

setup:
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is not on PATH"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 kit under PDK_ROOT ($$PDK_ROOT)"; exit 1; }
	@"$${PYTHON_EXE:-/opt/eda/bin/python3}" -c "import gdstk" 2>/dev/null || "$${PYTHON_EXE:-/opt/eda/bin/python3}" -m pip install --quiet gdstk
	@mkdir -p build

# every bench at tt, then one results table
results: setup
	@for bench in $(BENCHES); do \
		signoff sim signoff/lpf.toml $$bench --corner tt > build/results.$$bench.log 2>&1; \
		echo "$$bench: `tail -n 1 build/results.$$bench.log`"; \
	done
	$(PYTHON) benches/results.py $(BENCHES)

unit: setup
	$(PYTHON) -m unittest discover -s tests -v

signoff: setup layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; \
	signoff run signoff/rarray.toml || status=1; \
	signoff run signoff/ota1.toml || status=1; \
	signoff run signoff/lpf.toml || status=1; \
	exit $$status

test: unit area signoff

# the macro area, which the goals check cannot read from the area bench
area: setup layout
	signoff sim signoff/lpf.toml area --corner tt

# the model's records at the five corners, outside ci: corner against code, thd, noise spectrum
# at each corner's own conditions, at the trim's 27 C and 3.3 V, and at -40 C
RECORD_CORNERS = tt,ss,ff,sf,fs
records: setup layout
	signoff sim signoff/lpf.toml records --corner $(RECORD_CORNERS) -j 3 --out build/records_run/own
	signoff sim signoff/lpf.toml records --corner $(RECORD_CORNERS) -j 3 --at temp=27 --at vdd=3.3 --out build/records_run/trim
	signoff sim signoff/lpf.toml records --corner $(RECORD_CORNERS) -j 3 --at temp=-40 --out build/records_run/cold
	$(PYTHON) benches/collect_records.py build/records_run build/records

# seeds for every bench's operating point, on the core's schematic and on its extraction
nodeset: setup layout
	signoff extract signoff/lpf.toml rarray ota1 --to build/extracted
	$(PYTHON) benches/nodeset.py build/extracted/rarray.spice build/extracted/ota1.spice

pwell: setup
	layout/check.sh pwell_nmos

# the drawn blocks (the resistor-cell core and the first integrator's ota),
# then their drc, lvs and own rule measures
layout: setup
	$(LAYOUT_PYTHON) layout/rarray.py build/layout/rarray.gds
	$(LAYOUT_PYTHON) layout/ota1.py build/layout/ota1.gds

layout-check: setup
	layout/check.sh rarray spice/rarray.spice
	layout/check.sh ota1 spice/ota1.spice

layout-picture: layout
	$(LAYOUT_PYTHON) layout/picture.py build/layout/rarray.gds doc/rarray_layout.png
	$(LAYOUT_PYTHON) layout/picture.py build/layout/ota1.gds doc/ota1_layout.png

# each ota alone with model loads, loop and dc benches at the five corners
ota: setup
	benches/blocks/ota_loop.sh build/ota
	DECK=ota_dc.sp benches/blocks/ota_loop.sh build/ota
	BLOCK=ota1 benches/blocks/ota_loop.sh build/ota
	BLOCK=ota1 DECK=ota_dc.sp benches/blocks/ota_loop.sh build/ota

# each block's shortest bench once at the crossings of the specification's ranges, and the stability bench
# for the tuning block's loops (about 5 minutes a crossing), outside ci
# the cold crossings with the resistors opposite to the capacitors hold the smallest DAC shaping at the
# lowest codes; the ota loop bench does not see the dac and skips them, and the fast cold ones run thd
CROSSINGS = ss_bcs ff_wcs ff_low ff_cold tt_bcs tt_wcs
CROSSINGS_SHAPING = ff_cold_rwcs sf_cold_rwcs
CROSSINGS_THD = ff_cold ff_cold_rwcs sf_cold_rwcs
crossings: setup layout
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS) $(CROSSINGS_SHAPING); do \
		benches="cells drift stability"; \
		case " $(CROSSINGS_SHAPING) " in *" $$corner "*) benches="drift stability";; esac; \
		case " $(CROSSINGS_THD) " in *" $$corner "*) benches="$$benches thd";; esac; \
		for bench in $$benches; do \
			log=build/crossings/$$bench.$$corner.log; \
			signoff sim benches/crossings/crossings.toml $$bench --corner $$corner > $$log 2>&1; \
			grep '^row' $$log || { echo "$$bench $$corner: no row printed, see $$log"; status=1; }; \
		done; \
	done; \
	benches/blocks/ota_loop.sh build/crossings/ota $(CROSSINGS) || status=1; \
	BLOCK=ota1 benches/blocks/ota_loop.sh build/crossings/ota $(CROSSINGS) || status=1; \
	exit $$status

# the trimmed response against the ideal butterworth at the five corners; no row uses it, so ci does not run it
shape: setup layout
	signoff sim signoff/lpf.toml shape --corner tt,ss,ff,sf,fs -j 2

# summing levels, sink and dac room above saturation at both temperature ends, on the core's schematic, outside ci
headroom: setup layout
	signoff sim signoff/lpf.toml headroom --schematic --corner tt,ss,ff,sf,fs --at temp=-40,85 -j 3 --out build/headroom

# output per volt of vdd ripple at the five corners; no row uses it, so ci does not run it
psrr: setup layout
	signoff sim signoff/lpf.toml psrr --corner tt,ss,ff,sf,fs -j 2 --out build/psrr

# the integrator's figures: input impedance, alias rejection, sensitivity to iref and settling after a code step
integration: setup layout
	signoff sim signoff/lpf.toml integration --corner tt,ss,ff,sf,fs -j 2 --out build/integration

# the shaping generator alone at the five corners: levels, t0, alpha, its core loop and its start-up
shaper: setup
	signoff sim signoff/lpf.toml shaper --corner tt,ss,ff,sf,fs -j 2 --out build/shaper
	signoff sim signoff/lpf.toml shaper_startup --corner tt,ss,ff,sf,fs -j 2 --out build/shaper_startup

# datasheet plots
# signoff sim exits 1 when a row misses its limit, as thd does at ff, -40 C, so make goes on past the thd and
# noise runs; plots.py then refuses any run that left no figure or file.
RECORDS ?= build/records/trim
plots: setup layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	signoff sim signoff/lpf.toml shape --corner tt,ss,ff,sf,fs -j 3 --out build/plots/shape
	-signoff sim signoff/lpf.toml thd --corner tt,ss,ff,sf,fs --at temp=-40,-10,27,55,85 -j 3 --out build/plots/thd
	-signoff sim signoff/lpf.toml noise --corner tt,ss --at temp=85 -j 3 --out build/plots/noise
	$(PYTHON) doc/plots.py --shape build/plots/shape --thd build/plots/thd --noise build/plots/noise --records $(RECORDS)
