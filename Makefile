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

.PHONY: all netlist stimulus test signoff check crossings energy-corners energy-misses energy-random datasheet plots waves run-named model-records clean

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
	$(VENV)/bin/pip install -q --disable-pip-version-check "pytest==8.3.4" "matplotlib==3.11.2"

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

# ENERGY CASES, OUTSIDE CI
# The energy bench's circuit at typical on generated patterns: every data row a k-bit miss
# with every column toggling (energy-misses, which names the costliest k), and random words
# with a random key each search (energy-random). The patterns come from
#   python3 scripts/energy_cases.py patterns tests/cases
# and each record names the commit whose circuits it ran. A failing run is recorded.
ENERGY_CASES_DIR := build/energy_cases
ENERGY_CASES_RUN = signoff sim $(ENERGY_CASES_DIR)/energy_cases.toml $(1) --corner typ_1p20V_27C --samples 0 -j 2
ENERGY_COMMIT = $(shell git describe --always --dirty 2>/dev/null)

energy-misses energy-random: energy-%: all
	@[ -n "$(ENERGY_COMMIT)" ] || { echo "no git commit to name the energy runs"; exit 1; }
	python3 scripts/energy_cases.py decks $(ENERGY_CASES_DIR)
	@cases="$$(python3 scripts/energy_cases.py list $*)"; \
	  $(call ENERGY_CASES_RUN,$$cases) --out $(ENERGY_CASES_DIR)/$* > $(ENERGY_CASES_DIR)/$*.log 2>&1; \
	  echo $$? > $(ENERGY_CASES_DIR)/$*.status; \
	  python3 scripts/energy_cases.py report $(ENERGY_CASES_DIR)/$* doc/energy_$*.rst --cases $$cases \
	    --commit $(ENERGY_COMMIT) --status $$(cat $(ENERGY_CASES_DIR)/$*.status) \
	    --command "$(call ENERGY_CASES_RUN,$$cases)" --changed $$(git diff --name-only HEAD)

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

# DATASHEET, OUTSIDE CI
# Tables and plots of doc/datasheet.rst from the reports of a sign-off run, named by its commit
# and day, for example
#   make datasheet plots SIGNOFF_RUN=/tmp/ci/main/build/signoff RUN_COMMIT=221e4ad RUN_DATE=2026-12-22
# The waveform plots come from short runs of the circuits checked out here, without mismatch.
SIGNOFF_RUN ?= build/signoff
SIGNOFF_NAME = sign-off run of commit $(RUN_COMMIT) ($(RUN_DATE))
DATASHEET_CONFIG := datasheet/wicketmatch_datasheet.toml
DATASHEET_CORNERS := typ_1p20V_27C slow_1p08V_m40C fast_1p32V_125C
PLOTS_COMMIT := $(shell git describe --always --dirty 2>/dev/null)

run-named:
	@[ -n "$(RUN_COMMIT)" ] && [ -n "$(RUN_DATE)" ] || \
	  { echo "name the sign-off run: RUN_COMMIT=COMMIT RUN_DATE=YYYY-MM-DD, reports in SIGNOFF_RUN"; exit 1; }

datasheet: run-named
	python3 scripts/datasheet_tables.py $(SIGNOFF_RUN) --commit $(RUN_COMMIT) --date $(RUN_DATE) \
	  --config signoff/wicketmatch.toml --config signoff/ml_row.toml --out doc

waves: all
	@mkdir -p build/datasheet
	@for corner in $(DATASHEET_CORNERS); do \
	  echo "datasheet_waves at $$corner"; \
	  signoff sim $(DATASHEET_CONFIG) datasheet_waves --corner $$corner --samples 0 \
	    --out build/datasheet/waves_$$corner > build/datasheet/waves_$$corner.log 2>&1 || \
	    { cat build/datasheet/waves_$$corner.log; exit 1; }; \
	done

plots: run-named waves $(VENV)/bin/pytest
	@[ -n "$(PLOTS_COMMIT)" ] || { echo "no git commit to name the waveform runs"; exit 1; }
	$(VENV)/bin/python scripts/datasheet_plots.py timing --waves typ_1p20V_27C build/datasheet/waves_typ_1p20V_27C \
	  --label "make plots at commit $(PLOTS_COMMIT)" --out doc/datasheet_timing.png
	$(VENV)/bin/python scripts/datasheet_plots.py ml \
	  $(foreach corner,$(DATASHEET_CORNERS),--waves $(corner) build/datasheet/waves_$(corner)) \
	  --label "make plots at commit $(PLOTS_COMMIT)" --out doc/datasheet_ml.png
	$(VENV)/bin/python scripts/datasheet_plots.py spread --macro $(SIGNOFF_RUN)/wicketmatch --row $(SIGNOFF_RUN)/ml_row \
	  --config signoff/wicketmatch.toml --run "$(SIGNOFF_NAME)" --out doc/datasheet_detect_spread.png
	$(VENV)/bin/python scripts/datasheet_plots.py steps --macro $(SIGNOFF_RUN)/wicketmatch \
	  --config signoff/wicketmatch.toml --run "$(SIGNOFF_NAME)" --out doc/datasheet_steps.png
	$(VENV)/bin/python scripts/datasheet_plots.py energy --macro $(SIGNOFF_RUN)/wicketmatch \
	  --config signoff/wicketmatch.toml --run "$(SIGNOFF_NAME)" --out doc/datasheet_energy.png

# MARGIN SEQUENCER
# The sign-off runs these three as command benches. The targets run them alone.
.PHONY: logic-bench logic-reset logic-flow

logic-bench:
	python3 scripts/logic_sim.py bench --work build/logic_bench

logic-reset:
	python3 scripts/logic_sim.py reset --work build/logic_reset

logic-flow:
	python3 flow/logic_flow.py --work build/logic_flow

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
