PYTHON ?= python3
CONFIG := signoff/lahm.toml
BENCH ?= conversion
CORNER ?= tt

.PHONY: sim bench test signoff pending deps results

# main job: the whole circuit downconverting at typical
sim: deps
	signoff sim $(CONFIG) conversion --corner tt

bench: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# README results table from the last whole run
results:
	$(PYTHON) doc/results.py

# drawn core
PYTHON_EXE ?= python3
VENV := build/venv
CORE_GDS := build/layout/lahm_core.gds
CORE_PNG := doc/lahm_core.png

.PHONY: layout-venv layout layout-plot

$(VENV)/installed: layout/requirements.txt
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r layout/requirements.txt
	touch $@

layout-venv: $(VENV)/installed

layout: layout-venv
	$(VENV)/bin/python layout/lahm_core.py $(CORE_GDS)

layout-plot: layout
	klayout -zz -rd gds=$(CORE_GDS) -rd png=$(CORE_PNG) -r doc/plot_core.py
