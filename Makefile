PYTHON ?= python3
BENCHES = trim line psrr buffer_ac startup idd
CORNER ?= tt

.PHONY: all test netlists datasheet core-sweep op-checks crossings clean

all: netlists datasheet
	@for bench in $(BENCHES); do \
		signoff sim signoff/farvis.toml $$bench --corner tt --samples 0 | grep "^$$bench tt" || exit 1; \
	done

test: netlists datasheet
	$(PYTHON) -m pytest -q tests
	signoff run signoff/farvis.toml

netlists: spice/farvis_core.spice spice/farvis_tapsel.spice

spice/farvis_core.spice: spice/make_core.py
	$(PYTHON) spice/make_core.py

spice/farvis_tapsel.spice: spice/make_tapsel.py
	$(PYTHON) spice/make_tapsel.py

# the trim constants follow every circuit change, so they are rebuilt each time
datasheet: netlists
	$(PYTHON) benches/make_datasheet.py trim/datasheet.json

core-sweep: netlists
	$(PYTHON) benches/core_sweep.py $(CORNER)

op-checks: netlists
	$(PYTHON) benches/op_checks.py fast_hot
	$(PYTHON) benches/op_checks.py slow_cold
	$(PYTHON) benches/op_checks.py tt

crossings: netlists datasheet
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
