# cleqf: tables, testbenches and tests

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= tt

.PHONY: all venv tables layout plot sim signoff test clean crossings phases blocks datasheet FORCE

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

# the benches that wake under a signal, at every corner and all eight phases, run by hand
# CI runs all eight phases at the worst corner only. Each corner's figures land
# in build/phases/BENCH_CORNER/spec.
PHASES := 0,45,90,135,180,225,270,315
PHASE_BENCHES := blocker tone_wake
PHASE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
JOBS ?= 2
phases: tables layout
	@mkdir -p build/phases
	@for bench in $(PHASE_BENCHES); do for corner in $(PHASE_CORNERS); do \
	  rm -rf build/phases/$${bench}_$$corner; \
	  signoff sim signoff/cleqf.toml $$bench --corner $$corner --at phase=$(PHASES) -j $(JOBS) \
	    --out build/phases/$${bench}_$$corner > build/phases/$${bench}_$$corner.txt 2>&1; \
	  grep "^row " build/phases/$${bench}_$$corner.txt; done; done

# one block testbench at the five corners, run by hand
BENCH ?= bank_junction
blocks: tables
	signoff sim benches/blocks/blocks.toml $(BENCH)

# datasheet from a CI run's build folder, with its curve runs (two at a time)
# make datasheet RUN=build/ci_run NAME="51b71aa (2026-12-25)"
DATASHEET_CURVES := thd_level@ff_cold thd_level@tt thd_setting@ff_cold thd_setting@tt \
  response@tt noise_density@tt wake_wave@tt
datasheet: venv layout
	@test -n "$(RUN)" -a -n "$(NAME)" || { echo "usage: make datasheet RUN=FOLDER NAME='COMMIT (DATE)'"; exit 1; }
	@mkdir -p build/datasheet
	@$(MAKE) --no-print-directory -j2 $(DATASHEET_CURVES:%=build/datasheet/%.txt)
	$(PY) datasheet/generate.py $(RUN) "$(NAME)" --curves build/datasheet \
	  --curves-name "$$(git describe --always --dirty --abbrev=7) ($$(date -u +%F))"

build/datasheet/%.txt: FORCE
	@rm -rf build/datasheet/$(subst @,_,$*)
	@echo "curve run $*"; start=$$(date +%s); \
	signoff sim datasheet/datasheet.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) \
	  --out build/datasheet/$(subst @,_,$*) > $@ 2>&1 || { tail -n 20 $@; exit 1; }; \
	echo "$* took $$(( $$(date +%s) - start )) s" | tee -a $@

FORCE:
