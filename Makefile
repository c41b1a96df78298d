SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup gmid layout structures rc model test signoff check mix two-tone crossings datasheet iip2 iip2-budget clean

all: gmid

# PYTHON ENVIRONMENT
setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# GM/ID TABLES
gmid: setup
	python3 gmid/gmid.py
	python3 gmid/plot.py

# DRAWN CORE
LAYOUT_CELLS := rf_input rf_gm lo_quad

layout: setup
	@for cell in $(LAYOUT_CELLS); do python3 layout/$$cell.py || exit 1; done
	python3 layout/plot.py

# small test cells read against a hand count of their resistance, outside CI
structures: setup
	python3 layout/structures.py
	signoff extract layout/structures.toml
	python3 layout/structures.py --table build/extracted

# GAIN WITH RESISTANCE
# the mix bench at tt, ff_hot and ff_hot with 1.62 V on a copy of the configuration whose drawn
# cells keep Magic's resistance, beside the capacitance-only view that signs off; outside CI
RC := build/rc

rc: setup layout
	mkdir -p $(RC)
	sed 's/^parasitics = "c"/parasitics = "rc"/' signoff/mixer.toml > $(RC)/mixer.toml
	signoff sim -j 4 signoff/mixer.toml mix --corner tt,ff_hot --out $(RC)/c || [ $$? -eq 1 ]
	signoff sim -j 4 $(RC)/mixer.toml mix --corner tt,ff_hot --out $(RC)/rc || [ $$? -eq 1 ]
	python3 -m measure.views $(RC)/c/spec/values.csv $(RC)/rc/spec/values.csv > $(RC)/summary.txt; \
	  status=$$?; cat $(RC)/summary.txt; exit $$status

# BEHAVIOURAL MODEL
model: build/model/folded_mixer.osdi
build/model/folded_mixer.osdi: model/folded_mixer.va
	mkdir -p build/model
	openvaf model/folded_mixer.va -o $@

test: setup
	python3 -m pytest -q tests

# SIGN-OFF
# each configuration is run whole; only SIGNOFF PASS is signed off, OPEN leaves the pending rows
signoff: setup layout model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
	@echo "== signoff/pending"; cat signoff/pending

check: gmid layout model test signoff

# CROSSINGS
# the short benches at the crossings of the specification's ranges, outside CI
crossings: setup layout
	signoff/crossings/run.sh build/crossings 4

mix: setup layout
	signoff sim signoff/mixer.toml mix --corner tt

# the two-tone of the whole transistor mixer at tt, beside the model's IIP3
two-tone: setup layout
	signoff sim signoff/mixer.toml two_tone --corner tt --out build/two-tone

# DATASHEET
# about 30 minutes on 2 cores; signoff also runs the mix rows' own vdd and temp cases at each LO level
# Each run's exit 1 is let through: gain rows miss at the lowest LO levels, and a row of one corner is
# judged at all three. plots.py then fails on a run that is missing or did not print the figures it plots.
DATASHEET := build/datasheet
DATASHEET_CORNERS := tt,ss_cold,ff_hot
LO_DBM := -24,-20,-16,-12,-9,-6,-3,0,3,6

datasheet: setup layout model
	signoff sim -j 2 signoff/mixer.toml p1db --corner $(DATASHEET_CORNERS) --out $(DATASHEET)/p1db || [ $$? -eq 1 ]
	signoff sim -j 2 signoff/mixer.toml mix --corner $(DATASHEET_CORNERS) --at plo_dbm=$(LO_DBM) --out $(DATASHEET)/lo_power \
	  || [ $$? -eq 1 ]
	signoff sim signoff/mixer.toml model --corner tt --out $(DATASHEET)/model || [ $$? -eq 1 ]
	signoff sim signoff/mixer.toml two_tone --corner tt --out $(DATASHEET)/two_tone || [ $$? -eq 1 ]
	python3 doc/plots.py $(DATASHEET) doc --corners $(DATASHEET_CORNERS) --lo-dbm=$(LO_DBM)

# IIP2 UNDER MISMATCH
# 64 samples of the iip2 bench at tt, about 25 minutes on 6 cores; outside CI
IIP2 := build/iip2

iip2: setup layout
	signoff sim -j 6 signoff/mixer.toml iip2 --corner tt --samples 64 --out $(IIP2) || [ $$? -eq 1 ]
	python3 doc/iip2_histogram.py $(IIP2) doc/iip2_histogram.png

# IIP2 BUDGET
# each matched device of the signal path moved by 3 sigma each way, on the schematic and on the drawn
# core, beside a 16-sample mismatch run of the same view, whose missed rows are let through; outside CI
IIP2_BUDGET := build/iip2_budget

iip2-budget: setup layout
	signoff sim -j 3 signoff/mixer.toml iip2 --corner tt --samples 16 --schematic --out $(IIP2_BUDGET)/schematic_run \
	  || [ $$? -eq 1 ]
	signoff sim -j 3 signoff/mixer.toml iip2 --corner tt --samples 16 --out $(IIP2_BUDGET)/extracted_run || [ $$? -eq 1 ]
	python3 benches/iip2_budget/run.py $(IIP2_BUDGET) --jobs 3 --run schematic=$(IIP2_BUDGET)/schematic_run \
	  --run extracted=$(IIP2_BUDGET)/extracted_run

clean:
	rm -rf build
