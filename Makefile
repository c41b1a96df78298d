SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: iq-datasheet lo-iq-rc all setup gmid layout structures rc rc-trace model test signoff check mix two-tone crossings datasheet iip2 iip2-budget iq-mismatch iq-budget clean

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
LAYOUT_CELLS := rf_input rf_gm lo_quad lo_iq
MIXER_CELLS := rf_input rf_gm lo_quad

layout: setup
	@for cell in $(LAYOUT_CELLS); do python3 layout/$$cell.py || exit 1; done
	python3 layout/plot.py

# small test cells read against a hand count of their resistance, outside CI
structures: setup
	python3 layout/structures.py
	signoff extract layout/structures.toml
	python3 layout/structures.py --table build/extracted

# GAIN WITH RESISTANCE
# the mix bench at tt, ff_hot and ff_hot with 1.62 V with Magic's resistance on each drawn cell alone and on
# all of them, beside the capacitance-only view that signs off; outside CI
RC := build/rc
RC_VIEWS := c $(MIXER_CELLS) all

rc: setup layout
	mkdir -p $(RC)
	cp signoff/mixer.toml $(RC)/c.toml
	sed 's/^parasitics = "c"/parasitics = "rc"/' signoff/mixer.toml > $(RC)/all.toml
	[ $$(grep -c '^parasitics = "rc"' $(RC)/all.toml) -eq $(words $(MIXER_CELLS)) ]
	for cell in $(MIXER_CELLS); do \
	  sed "/^name = \"$$cell\"/,/^parasitics/ s/^parasitics = \"c\"/parasitics = \"rc\"/" signoff/mixer.toml > $(RC)/$$cell.toml; \
	  [ $$(grep -c '^parasitics = "rc"' $(RC)/$$cell.toml) -eq 1 ] || exit 1; \
	done
	for view in $(RC_VIEWS); do \
	  signoff sim -j 2 $(RC)/$$view.toml mix --corner tt,ff_hot --out $(RC)/$$view; \
	  [ $$? -le 1 ] || exit 1; \
	done
	python3 -m measure.views $(RC)/c/spec/values.csv $(RC)/all/spec/values.csv \
	  $(foreach cell,$(MIXER_CELLS),--cell $(cell)=$(RC)/$(cell)/spec/values.csv) > $(RC)/summary.txt; \
	  status=$$?; cat $(RC)/summary.txt; exit $$status

# lo_quad's share at tt, resistor group by group, on the junction areas of the capacitance-only run; after rc
rc-trace: setup
	python3 benches/rc_trace.py $(RC)/lo_quad/spec/mix/tt lo_quad --jobs 2 --out $(RC)/lo_quad_trace \
	  --areas $(RC)/c/spec/mix/tt/cells.spice \
	  --group "out_heads=terminals res_high_po:r2@out_p,out_n" \
	  --group "vdd_heads=terminals res_high_po:r1@vdd" \
	  --group "drain_fingers=terminals nfet@out_p,out_n" \
	  --group "ct_plates=terminals cap_mim@out_p,out_n" \
	  --group "out_routes=nets out_p,out_n" \
	  --group "source_fingers=terminals nfet@in_p,in_n" \
	  --group "source_routes=nets in_p,in_n" \
	  --group "gates=nets lo_p,lo_n" \
	  --together "heads=out_heads+vdd_heads" > $(RC)/lo_quad_trace.txt; \
	  status=$$?; cat $(RC)/lo_quad_trace.txt; exit $$status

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
# each device of the signal path moved by 3 sigma each way, on the drawn core and then on the schematic,
# beside a 16-sample mismatch run of the same view, whose missed rows are let through; outside CI
IIP2_BUDGET := build/iip2_budget

iip2-budget: setup layout
	signoff sim -j 3 signoff/mixer.toml iip2 --corner tt --samples 16 --out $(IIP2_BUDGET)/extracted_run || [ $$? -eq 1 ]
	python3 benches/iip2_budget/run.py $(IIP2_BUDGET) --jobs 3 --run extracted=$(IIP2_BUDGET)/extracted_run
	signoff sim -j 3 signoff/mixer.toml iip2 --corner tt --samples 16 --schematic --out $(IIP2_BUDGET)/schematic_run \
	  || [ $$? -eq 1 ]
	python3 benches/iip2_budget/run.py $(IIP2_BUDGET) --jobs 3 --run schematic=$(IIP2_BUDGET)/schematic_run

# IQ PAIR UNDER MISMATCH
# 64 samples of the iq_mix bench at tt, about 12 minutes on 6 cores; outside CI
IQ_MISMATCH := build/iq_mismatch

iq-mismatch: setup layout
	signoff sim -j 6 signoff/iq_mixer.toml iq_mix --corner tt --samples 64 --out $(IQ_MISMATCH) || [ $$? -eq 1 ]
	python3 doc/iq_histogram.py $(IQ_MISMATCH) doc/iq_histogram.png

# IQ PAIR DATASHEET
# image rejection and gain against LO power at the three corners, without mismatch, and the input return
# loss; about 5 minutes on 6 cores, outside CI
IQ_DATASHEET := build/iq_datasheet
IQ_LO_DBM := -12,-9,-6,-3,0,3,6

iq-datasheet: setup layout
	signoff sim -j 6 signoff/iq_mixer.toml iq_mix --corner $(DATASHEET_CORNERS) --samples 0 --at plo_dbm=$(IQ_LO_DBM) \
	  --out $(IQ_DATASHEET)/lo_power || [ $$? -eq 1 ]
	signoff sim signoff/iq_mixer.toml iq_input_match --corner $(DATASHEET_CORNERS) --out $(IQ_DATASHEET)/match
	python3 doc/iq_lo_power.py $(IQ_DATASHEET)/lo_power/spec/iq_mix doc/iq_lo_power.png \
	  --corners $(DATASHEET_CORNERS) --lo-dbm=$(IQ_LO_DBM)

# lo_iq's phase with Magic's resistance against the capacitance-only view, at tt; outside CI
LO_IQ_RC := build/lo_iq_rc

lo-iq-rc: setup layout
	mkdir -p $(LO_IQ_RC)
	sed 's/^parasitics = "c"/parasitics = "rc"/' signoff/lo_iq.toml > $(LO_IQ_RC)/rc.toml
	[ $$(grep -c '^parasitics = "rc"' $(LO_IQ_RC)/rc.toml) -eq 1 ]
	signoff sim signoff/lo_iq.toml lo_iq_phase --corner tt --out $(LO_IQ_RC)/c
	signoff sim $(LO_IQ_RC)/rc.toml lo_iq_phase --corner tt --out $(LO_IQ_RC)/rc

# IMAGE-REJECTION BUDGET
# each device group's one-sigma share of the I/Q amplitude ratio and quadrature error at tt, on the pair's
# drawn view, beside a 16-sample mismatch run of the same bench, whose missed rows are let through; about
# 45 minutes on 3 cores, outside CI
IQ_BUDGET := build/iq_budget

iq-budget: setup layout
	signoff sim -j 3 signoff/iq_mixer.toml iq_mix --corner tt --samples 16 --out $(IQ_BUDGET)/run || [ $$? -eq 1 ]
	python3 benches/iq_budget/run.py $(IQ_BUDGET) --jobs 3 --run $(IQ_BUDGET)/run

clean:
	rm -rf build
