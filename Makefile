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

.PHONY: all netlist stimulus test signoff check clean

all: netlist stimulus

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
test:
	python3 -m pytest -q tests

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; [ $$status -eq 0 ] || exit $$status; \
	done

check: test signoff

clean:
	rm -rf build
