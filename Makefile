PYTHON ?= python3
CONFIG := signoff/lahm.toml
BENCH ?= conversion
CORNER ?= tt

.PHONY: sim bench test signoff pending deps results sensitivity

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

# rejection against each device's one-sigma mismatch alone, outside CI; the
# deck borrows the models and cells of a nominal rejection run at each corner
SENSITIVITY_CORNERS ?= tt ss_cold
sensitivity: deps
	@for corner in $(SENSITIVITY_CORNERS); do \
	  out=build/sensitivity/$$corner; run=$$out/spec/rejection/$$corner; \
	  signoff sim $(CONFIG) rejection --corner $$corner --samples 0 -j 1 --out $$out || exit 1; \
	  { sed -n '1,/^\.include cells\.spice/p' $$run/run.sp; \
	    sed -e '1d' -e '/^\.end$$/d' benches/rejection_sensitivity.sp; \
	    sed -n '/^\.endc/,$$p' $$run/run.sp | sed 1d; } > $$run/sensitivity.sp; \
	  cp $$out/spice/.spiceinit $$run/.spiceinit; \
	  (cd $$run && ngspice -b sensitivity.sp > sensitivity.log 2>&1) || exit 1; \
	  echo "$$corner:"; $(PYTHON) benches/measure.py rejection_sensitivity $$run || exit 1; \
	done
