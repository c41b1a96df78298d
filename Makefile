SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup gmid layout test signoff check mix crossings clean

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
layout: setup
	python3 layout/core.py
	python3 layout/plot.py

test: setup
	python3 -m pytest -q tests

# SIGN-OFF
# each configuration is run whole; only SIGNOFF PASS is signed off, OPEN leaves the pending rows
signoff: setup layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
	@echo "== signoff/pending"; cat signoff/pending

check: gmid layout test signoff

# CROSSINGS
# the short benches at the crossings of the specification's ranges, outside CI
crossings: setup layout
	signoff/crossings/run.sh build/crossings 4

mix: setup layout
	signoff sim signoff/mixer.toml mix --corner tt

clean:
	rm -rf build
