# clasp-beam-shifter

SHELL := /bin/bash
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk

CONFIG := signoff/clasp_beam_shifter.toml
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
SEQUENCER := build/sequencer/sequencer.spice

.PHONY: all test sequencer unit-tests sign-off sizing plots characterise clean

# typical characterisation
all: characterise

characterise: $(SEQUENCER)
	signoff sim $(CONFIG) sparam --corner tt
	signoff sim $(CONFIG) function --corner tt

# what CI runs
test: sequencer unit-tests sign-off
	@echo "== signoff/pending"
	@cat signoff/pending

sequencer: $(SEQUENCER)

build/sequencer/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	yosys -q -c scripts/synth_sequencer.tcl

$(SEQUENCER): build/sequencer/sequencer.v scripts/spice_netlist.tcl
	tclsh scripts/spice_netlist.tcl

unit-tests: $(SEQUENCER)
	tclsh tests/run_tests.tcl
	bash scripts/run_sequencer_smoke.sh

# Every configuration runs whole; SIGNOFF FAIL or ERROR stops the target.
sign-off: $(SEQUENCER)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# network values with each state's node capacitances (design script, not in CI)
sizing:
	python3 scripts/size_network.py

# datasheet plots from the last sign-off run (needs matplotlib)
plots:
	python3 scripts/plot_curves.py build/signoff/clasp_beam_shifter/spec/sparam/tt build/signoff/clasp_beam_shifter/spec/wake/tt

clean:
	rm -rf build
