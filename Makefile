PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/lahm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= conversion
CORNER ?= tt

CROSSINGS := ff_hot_low,ff_hot_high,ss_cold_low,tt_low,tt_high
CORNERS := tt,ss_cold,ss_hot,ss_hot_low,ff_cold
OUTSIDE := benches/outside_ci.toml
CHARACTERISE := signoff sim benches/characterise.toml two_tone two_tone_mismatch p1db lo_leakage gain_band power -j 3 --out build/characterise
CHARACTERISE_RX := signoff sim benches/characterise_rx.toml rx_two_tone rx_two_tone_mismatch rx_p1db rx_lo_leakage rx_gain_band rx_power -j 3 --out build/characterise_rx

VENV := build/venv
CORE_GDS := build/layout/lahm_core.gds
CORE_PNG := doc/lahm_core.png
CORE_SOURCES := spice/lahm_core.spice spice/mixer_pair.spice spice/cmfb.spice
EXTRACTED := build/extracted/lahm_core.spice
MERGED := build/extracted/lahm_core_merged.spice
DEPS := build/deps.installed

.PHONY: sim bench test signoff pending deps results datasheet crossings sensitivity records characterise
.PHONY: characterise-lahm characterise-rx
.PHONY: layout-venv layout layout-plot extracted ir-drop

# main job: the whole circuit downconverting at typical
sim: $(DEPS) $(MERGED)
	@echo "== simulating the conversion bench at tt (minutes, silent until it ends)"
	signoff sim $(CONFIG) conversion --corner tt

bench: $(DEPS) $(MERGED)
	@echo "== simulating $(BENCH) at $(CORNER)"
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the layout tests draw the core with the venv's pcells
test: $(DEPS) $(VENV)/installed
	@echo "== running the tests (about 2 min)"
	$(PYTHON) -m pytest -q tests

# every configuration, each to its verdict; they run side by side, since the receiver's
# and the core's runs fill the cores that lahm's last long decks leave idle
signoff: $(DEPS) $(MERGED)
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config (log in build/$$name.signoff.log)"; \
	  signoff run $$config > build/$$name.signoff.log 2>&1 & echo $$! > build/$$name.signoff.pid; \
	done; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  wait $$(cat build/$$name.signoff.pid) || status=1; \
	  echo "== signoff run $$config"; cat build/$$name.signoff.log; \
	done; \
	exit $$status

# outside ci: the model bench at three lo drives, then the model's long records
records: $(DEPS) $(MERGED)
	@echo "== model bench at lo_amp 0.3, 0.4 and 0.5 V"
	signoff sim $(CONFIG) model --corner tt --at lo_amp=0.3,0.4,0.5 -j 3 --out build/records
	@echo "== long records from the model"
	$(PYTHON) model/records.py build/records

# outside ci: each block's shortest bench at the crossings, the 1 ms ramp, the probe short
crossings: $(DEPS) $(MERGED)
	mkdir -p build
	signoff sim $(OUTSIDE) conversion s11 cmfb_loop startup --corner $(CROSSINGS) -j 4 --out build/crossings 2>&1 | tee build/crossings.log
	signoff sim $(OUTSIDE) startup_slow probe_short --corner $(CORNERS) -j 4 --out build/crossings_lock 2>&1 | tee build/crossings_lock.log

# outside ci: rejection against each device's one-sigma mismatch alone, on the schematic
sensitivity: $(DEPS) $(MERGED)
	mkdir -p build
	signoff sim $(OUTSIDE) rejection_sensitivity --corner tt,ss_cold --schematic -j 2 --out build/sensitivity 2>&1 | tee build/sensitivity.log

# outside ci: intercepts, compression point, lo leakage, i/q balance, gain over the band and
# the power of each block, of lahm and then of the receiver in both gain modes, at tt and at
# the worst corner of the last whole run for each. each part rewrites only its own rows of
# the record, so either can be run again alone.
characterise: characterise-lahm characterise-rx

# lahm: ss_hot for the intercepts and compression (most compression), ss_hot_low for ip2, i/q
# balance and the band (lowest rejection sample, lowest gain), ss_cold for leakage (largest lo
# at the gates)
characterise-lahm: $(DEPS) $(MERGED)
	@echo "== lahm's characterisation benches, 20 mismatch samples where they count (about 35 min)"
	$(CHARACTERISE)
	$(PYTHON) doc/characterisation.py lahm build/characterise --command "$(CHARACTERISE)"

# receiver: ss_hot_low for the intercepts and compression in high gain and ff_cold in low gain
# (most compression of each mode), ss_hot for ip2, i/q balance and leakage (most gain, narrowest
# baseband, largest 2 f_lo at the gates), ss_hot_low for the band (lowest gain)
characterise-rx: $(DEPS) $(MERGED)
	@echo "== the receiver's characterisation benches in both gain modes, 10 mismatch samples where they count (about 45 min)"
	$(CHARACTERISE_RX)
	$(PYTHON) doc/characterisation.py rx build/characterise_rx --command "$(CHARACTERISE_RX)"

pending:
	@cat signoff/pending

# python packages, installed again only when requirements.txt changes
deps: $(DEPS)

$(DEPS): requirements.txt
	@echo "== installing the python packages of requirements.txt"
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-conflicts --root-user-action=ignore -r requirements.txt
	touch $@

# README results table from the last whole run
results:
	$(PYTHON) doc/results.py

# datasheet from the last whole run and the records, then the plots that the records allow
datasheet: $(DEPS)
	$(PYTHON) doc/datasheet.py
	$(PYTHON) doc/plot_datasheet.py --available-only

# venv for the kit's pcells
# it sees the system site packages for klayout, and pip's conflict report would list
# packages of that system python that the project never imports
$(VENV)/installed: layout/requirements.txt
	@echo "== building $(VENV) with gdsfactory 8.0 for the kit's pcells (about 40 s, once)"
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-warn-conflicts --root-user-action=ignore -r layout/requirements.txt
	touch $@

layout-venv: $(VENV)/installed

# drawn core, redrawn when its script changes; make layout always redraws
$(CORE_GDS): layout/lahm_core.py $(VENV)/installed
	@echo "== drawing the core"
	$(VENV)/bin/python layout/lahm_core.py $@

layout: $(VENV)/installed
	@echo "== drawing the core"
	$(VENV)/bin/python layout/lahm_core.py $(CORE_GDS)

layout-plot: $(CORE_GDS)
	klayout -zz -rd gds=$(CORE_GDS) -rd png=$(CORE_PNG) -r doc/plot_core.py

# magic's extraction of the drawn core, its fingers joined for the whole-circuit benches
extracted: $(MERGED)

$(EXTRACTED): $(CORE_GDS) $(CORE_SOURCES) signoff/lahm_core.toml
	@echo "== extracting the core with magic"
	signoff extract signoff/lahm_core.toml lahm_core
	touch $@

$(MERGED): $(EXTRACTED) layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $(EXTRACTED) $@

# static drop along the drawn src and vdd straps at the typical current
ir-drop:
	$(PYTHON) layout/ir_drop.py
