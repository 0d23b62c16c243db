PYTHON ?= python3
BENCHES = trim line psrr buffer_ac follower_ac startup idd model
CORNER ?= tt
# another draw than the 30 samples of signoff/farvis.toml
MISMATCH_SEED ?= 11
MISMATCH_SAMPLES ?= 200
JOBS ?= 8
DRAWN = farvis_core farvis_mirror farvis_buffer farvis_startup farvis_tapsel
# the top cell draws the five leaves again into its own layout
TOP = farvis
# every block on its own, then the whole macro
CONFIGS = farvis_core farvis_mirror farvis_buffer farvis_startup farvis_tapsel farvis farvis_macro

.PHONY: all test netlists datasheet layout lef rules model model-sweep plots noise core-sweep op-checks crossings mismatch breakdown curvature-probe resistor-spread d5-sweep views integration dips clean

all: netlists datasheet layout model
	@for bench in $(BENCHES); do \
		signoff sim signoff/farvis.toml $$bench --corner tt --samples 0 | grep "^$$bench tt" || exit 1; \
	done

test: netlists datasheet layout lef rules model
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

netlists: spice/farvis_core.spice spice/farvis_tapsel.spice

spice/farvis_core.spice: spice/make_core.py
	$(PYTHON) spice/make_core.py

spice/farvis_tapsel.spice: spice/make_tapsel.py
	$(PYTHON) spice/make_tapsel.py

# the trim constants follow every circuit change, so they are rebuilt each time
datasheet: netlists
	$(PYTHON) analysis/make_datasheet.py trim/datasheet.json

# the gds is built from source every time and never committed
layout:
	@for cell in $(DRAWN) $(TOP); do echo "layout/$$cell.py"; $(PYTHON) layout/$$cell.py || exit 1; done

# the top cell's abstract, from its drawn layout
lef: layout
	$(PYTHON) layout/farvis_lef.py

# generic code, because the osdi file may run on another host than the one that built it
model: build/model/farvis.osdi

build/model/farvis.osdi: model/farvis.va
	mkdir -p build/model
	openvaf --target_cpu generic -o $@ $<

rules: layout
	@for cell in $(DRAWN) $(TOP); do $(PYTHON) layout/check_rules.py build/layout/$$cell.gds || exit 1; done

core-sweep: netlists
	$(PYTHON) analysis/core_sweep.py $(CORNER)

# the headroom budget holds at slow_cold, with 30 samples; the low-supply hot ends report their margins
op-checks: netlists
	$(PYTHON) analysis/op_checks.py fast_hot
	$(PYTHON) analysis/op_checks.py slow_cold
	$(PYTHON) analysis/op_checks.py tt
	$(PYTHON) analysis/op_checks.py ss_low_hot
	$(PYTHON) analysis/op_checks.py ff_low_hot

crossings: netlists datasheet layout model
	$(PYTHON) analysis/crossings.py

# a sample that fails stops no other, and the summary lists it with its reason
mismatch: netlists datasheet
	-signoff sim signoff/farvis.toml trim --corner tt --samples $(MISMATCH_SAMPLES) \
		--seed $(MISMATCH_SEED) -j $(JOBS) --out build/mismatch
	$(PYTHON) analysis/mismatch_summary.py build/mismatch

# the model's every code at the three corners, fitted by the model bench on the drawn core
model-sweep: netlists datasheet layout model
	$(PYTHON) analysis/model_sweep.py

# datasheet plots from their own corner runs and the last make mismatch, which they read and do not rerun
plots: netlists datasheet
	$(PYTHON) analysis/make_plots.py $(MISMATCH_SAMPLES)

# small-signal estimate from .noise, on the schematic macro
noise: netlists
	$(PYTHON) analysis/noise.py

# one device group at a time with mismatch, 30 samples at tt on the schematic
breakdown: netlists datasheet
	$(PYTHON) analysis/mismatch_breakdown.py -j $(JOBS)

# the kit's statistical sheets move rhigh and rppd apart, which the corners never do
resistor-spread: netlists datasheet
	$(PYTHON) analysis/resistor_spread.py -j $(JOBS)

# the core's taps between ideal mirrors, for the choice of the curvature correction
curvature-probe:
	$(PYTHON) analysis/curvature_probe.py -j $(JOBS)

d5-sweep: netlists datasheet
	$(PYTHON) analysis/d5_sweep.py

# the integrator's views in build/views, the cards from one model-bench run at the three corners
views: netlists datasheet layout lef model
	$(PYTHON) views/build_views.py -j 3

# VTEMP's source and kickback, code steps and supply dips at the three corners, on the extracted cells
integration: netlists layout
	$(PYTHON) analysis/integration.py

dips: netlists layout
	$(PYTHON) analysis/integration.py --bench supply_dips

clean:
	rm -rf build
