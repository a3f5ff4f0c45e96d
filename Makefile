SHELL := /bin/bash
override PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PATTERNS := $(basename $(notdir $(wildcard tests/cases/*.pattern)))
STIMULI := $(PATTERNS:%=build/stimulus/%.inc)

.PHONY: all netlist stimulus test signoff check crossings energy-corners model-records clean

all: netlist stimulus layout

include layout/Makefile.inc

# LEAF NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/xschem/$*.log; exit 1; }

# BENCH STIMULI
stimulus: $(STIMULI)

build/stimulus/%.inc: tests/cases/%.pattern scripts/stimulus.py
	python3 scripts/stimulus.py $< $@

# TESTS AND SIGN-OFF
VENV := build/venv

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check "pytest==8.3.4"

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; [ $$status -eq 0 ] || exit $$status; \
	done

check: test signoff

# ENERGY AT SLOW AND FAST, OUTSIDE CI
# The energy row is held at typical. These runs give the README its energy table at the
# other corners.
energy-corners: all
	signoff sim signoff/wicketmatch.toml energy --corner slow_1p08V_m40C,fast_1p32V_125C \
	  --out build/energy_corners | tee build/energy_corners.log

# CROSSINGS, OUTSIDE CI
# Each block's shortest bench once at every crossing corner, the six benches of a corner side
# by side, then the cycle bench at the fast crossing, where a CLK raised as READY rises has
# the least time. A failing run is recorded, not stopped on, so its status goes into the
# report.
CROSSING_CONFIG := crossings/wicketmatch_crossings.toml
CROSSING_BENCHES := sa_loop detect control watchdog write sl_path
CROSSING_CORNERS := $(shell awk -F'"' '/^\[\[corner\]\]/ {c = 1} c && /^name/ {print $$2; c = 0}' $(CROSSING_CONFIG))
CROSSING_FAST := ff_1p32V_m40C

crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 6 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  echo $$? > build/crossings/$$corner.status; \
	  echo "$$corner: exit $$(cat build/crossings/$$corner.status)"; \
	done
	@signoff sim $(CROSSING_CONFIG) cycle --corner $(CROSSING_FAST) --samples 0 \
	  --out build/crossings/cycle_$(CROSSING_FAST) > build/crossings/cycle_$(CROSSING_FAST).log 2>&1; \
	  echo $$? > build/crossings/cycle_$(CROSSING_FAST).status; \
	  echo "cycle at $(CROSSING_FAST): exit $$(cat build/crossings/cycle_$(CROSSING_FAST).status)"
	python3 scripts/crossings_report.py $(CROSSING_CONFIG) build/crossings doc/crossings.rst \
	  --command "signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner CORNER --samples 0" \
	  --extra cycle_$(CROSSING_FAST) "signoff sim $(CROSSING_CONFIG) cycle --corner $(CROSSING_FAST) --samples 0"

# MODEL RECORDS, OUTSIDE CI
# The model bench at the three corners, two at a time, then 1,000 random searches of the
# model from each corner's parameter file. The run's exit status goes into the record, and
# a corner whose bench wrote no parameter file is recorded as failed.
comma := ,
MODEL_CORNER_LIST := typ_1p20V_27C,slow_1p08V_m40C,fast_1p32V_125C
MODEL_RECORDS_RUN := signoff sim signoff/wicketmatch.toml model --corner $(MODEL_CORNER_LIST) -j 2

model-records: all
	@rm -rf build/model_records
	$(MODEL_RECORDS_RUN) --out build/model_records > build/model_records.log 2>&1; \
	  echo $$? > build/model_records.status
	python3 scripts/model_records.py build/model_records doc/model_records.rst \
	  --corners $(subst $(comma), ,$(MODEL_CORNER_LIST)) --command "$(MODEL_RECORDS_RUN)" \
	  --status $$(cat build/model_records.status)

clean:
	rm -rf build
