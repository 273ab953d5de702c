PYTHON ?= python3
CONFIG := signoff/lahm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= conversion
CORNER ?= tt

CROSSINGS := ff_hot_low,ff_hot_high,ss_cold_low,tt_low,tt_high
CORNERS := tt,ss_cold,ss_hot,ss_hot_low,ff_cold
OUTSIDE := benches/outside_ci.toml

.PHONY: sim bench test signoff pending deps results datasheet crossings sensitivity

# main job: the whole circuit downconverting at typical
sim: deps extracted
	signoff sim $(CONFIG) conversion --corner tt

bench: deps extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -q tests

# every configuration, each to its verdict
signoff: deps extracted
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# outside ci: the model bench at three lo drives, then the model's long records
records: deps extracted
	signoff sim $(CONFIG) model --corner tt --at lo_amp=0.3,0.4,0.5 -j 3 --out build/records
	$(PYTHON) model/records.py build/records

# outside ci: each block's shortest bench at the crossings, the 1 ms ramp, the probe short
crossings: deps extracted
	mkdir -p build
	signoff sim $(OUTSIDE) conversion s11 cmfb_loop startup --corner $(CROSSINGS) -j 4 --out build/crossings 2>&1 | tee build/crossings.log
	signoff sim $(OUTSIDE) startup_slow probe_short --corner $(CORNERS) -j 4 --out build/crossings_lock 2>&1 | tee build/crossings_lock.log

# outside ci: rejection against each device's one-sigma mismatch alone, on the schematic
sensitivity: deps extracted
	mkdir -p build
	signoff sim $(OUTSIDE) rejection_sensitivity --corner tt,ss_cold --schematic -j 2 --out build/sensitivity 2>&1 | tee build/sensitivity.log

pending:
	@cat signoff/pending

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# README results table from the last whole run
results:
	$(PYTHON) doc/results.py

# datasheet from the last whole run and the records, then the plots that the records allow
datasheet: deps
	$(PYTHON) doc/datasheet.py
	$(PYTHON) doc/plot_datasheet.py --available-only

# drawn core
PYTHON_EXE ?= python3
VENV := build/venv
CORE_GDS := build/layout/lahm_core.gds
CORE_PNG := doc/lahm_core.png

.PHONY: layout-venv layout layout-plot extracted

$(VENV)/installed: layout/requirements.txt
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r layout/requirements.txt
	touch $@

layout-venv: $(VENV)/installed

layout: layout-venv
	$(VENV)/bin/python layout/lahm_core.py $(CORE_GDS)

layout-plot: layout
	klayout -zz -rd gds=$(CORE_GDS) -rd png=$(CORE_PNG) -r doc/plot_core.py

# magic's extraction of the drawn core, its fingers joined for the whole-circuit benches
extracted: layout
	signoff extract signoff/lahm_core.toml lahm_core
	$(PYTHON) layout/merge_fingers.py build/extracted/lahm_core.spice build/extracted/lahm_core_merged.spice
