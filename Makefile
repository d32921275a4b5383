# cleqf: tables, testbenches and tests

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= tt

.PHONY: all venv tables layout plot sim signoff test clean crossings blocks

all: tables layout

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID and delay tables that the cells are sized from
tables: build/tables/gmid.csv

build/tables/gmid.csv: tables/build.py tables/gmid.sp tables/delay.sp $(VENV)/done
	$(PY) tables/build.py build/tables

# drawn resistor bank, and its plot for the documents
layout: build/gds/qfg_bank.gds

build/gds/qfg_bank.gds: layout/qfg_bank.py $(VENV)/done
	$(PY) layout/qfg_bank.py $@

plot: doc/qfg_bank.png

doc/qfg_bank.png: layout/plot.py build/gds/qfg_bank.gds
	$(PY) layout/plot.py build/gds/qfg_bank.gds $@

# the filter testbench at one corner, with its figures
sim: tables layout
	signoff sim signoff/cleqf.toml filter --corner $(CORNER)

# every configuration, whole
signoff: tables layout
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; exit $$status

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf build

# process and supply crossings outside the locked corners, run by hand
CROSSING_BENCHES := tune filter thd wake stability retune
crossings: tables
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench > build/crossings/$$bench.txt 2>&1 || exit 1; \
	  tail -n 3 build/crossings/$$bench.txt; done

# one block testbench at the five corners, run by hand
BENCH ?= bank_junction
blocks: tables
	signoff sim benches/blocks/blocks.toml $(BENCH)
