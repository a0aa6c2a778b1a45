# clasp-beam-shifter

SHELL := /bin/bash
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk

CONFIG := signoff/clasp_beam_shifter.toml
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3
ROUTED := build/flow/results/sky130hd/sequencer/base
SEQUENCER := build/flow/sequencer.gds
ROUTED3 := build/flow3/results/sky130hd/sequencer3/base
SEQUENCER3 := build/flow3/sequencer3.gds
MACRO_LEFS := build/layout/clasp_macro.lef build/layout/clasp_macro3.lef
FLOW_SOURCES := rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/run.tcl flow/netlist.tcl flow/post_cts.tcl \
	flow/finish.tcl flow/report.tcl flow/pin_shapes.py

.PHONY: all test flow unpowered flow3 unit-tests sign-off sizing plots characterise crossings coil-tolerance convergence hot-switching layout macro supply-reach extract model records clean

# typical characterisation
all: characterise

characterise: $(SEQUENCER) extract
	signoff sim $(CONFIG) sparam --corner tt
	signoff sim $(CONFIG) function --corner tt

# what CI runs
test: flow flow3 layout extract model unit-tests supply-reach sign-off
	@echo "== signoff/pending"
	@cat signoff/pending

# sequencer through the stock OpenROAD flow into build/flow, with its routed netlist as a subcircuit
# and a copy of its GDS whose pins are on metal
flow:
	tclsh flow/run.tcl build/flow
	$(PYTHON_EXE) flow/pin_shapes.py $(ROUTED)/6_final.gds $(SEQUENCER)

# 3-bit sequencer of clasp_beam_shifter3 through the same flow into build/flow3
flow3:
	tclsh flow/run.tcl --design sequencer3 build/flow3
	$(PYTHON_EXE) flow/pin_shapes.py $(ROUTED3)/6_final.gds $(SEQUENCER3)

# routed sequencers, when missing or older than their sources
$(SEQUENCER): $(FLOW_SOURCES)
	$(MAKE) flow

$(SEQUENCER3): $(FLOW_SOURCES)
	$(MAKE) flow3

unit-tests: $(SEQUENCER) $(SEQUENCER3)
	tclsh tests/run_tests.tcl
	python3 -m unittest discover -s tests -p '*_test.py' -v

# unit models for your own decks
model: build/model/hplp_unit.osdi build/model/cross_unit.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# Every configuration runs whole; SIGNOFF FAIL or ERROR stops the target.
sign-off: $(SEQUENCER) $(SEQUENCER3)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# switch cores, polarity swap and bias driver from the kit's device generators, the 2-bit and 3-bit RF
# blocks from them, and each hard macro from its RF block and routed sequencer, with its LEF
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(SEQUENCER) $(SEQUENCER3)
	$(MAGIC) layout/cores.tcl </dev/null
	@for cell in rf_block rf_block3 clasp_macro clasp_macro3; do \
	  $(MAGIC) layout/macro.tcl $$cell </dev/null || exit 1; \
	done

# build/layout/clasp_macro.gds, clasp_macro3.gds and their LEFs
macro: layout

# vias from the stock sky130hd grid's metal5 to each macro's vdd and vss, with the macro placed at
# several heights in a small floorplan (logs in build/supply_reach)
supply-reach: $(MACRO_LEFS)
	tclsh flow/supply_reach_run.tcl --log-dir build/supply_reach $(MACRO_LEFS)

build/layout/%.lef:
	@echo "$@ is missing: draw the macro first (make layout)"; exit 1

# extracted cores and swap, each well junction counted once, the RF block's netlist for the
# kit-diode run, and both routed sequencers with their wiring capacitance to ground
extract: layout $(SEQUENCER3)
	@for cell in hplp45 hplp90 cross180; do \
	  signoff extract signoff/$$cell.toml $$cell -D own_netlist= || exit 1; \
	  tclsh layout/own_extraction.tcl build/extracted/$$cell.spice build/extracted/own/$$cell.spice || exit 1; \
	done
	signoff extract signoff/rf_block.toml rf_block
	tclsh layout/own_extraction.tcl build/extracted/rf_block.spice build/extracted/own/rf_block.spice
	signoff extract $(CONFIG) sequencer -D sequencer_netlist=
	tclsh layout/grounded_coupling.tcl build/extracted/sequencer.spice build/extracted/own/sequencer.spice
	signoff extract signoff/clasp_beam_shifter3.toml sequencer3 -D sequencer_netlist=
	tclsh layout/grounded_coupling.tcl build/extracted/sequencer3.spice build/extracted/own/sequencer3.spice

# network values with each state's node capacitances, and the 3-bit coils with the swap in the
# path (design script, not in CI)
sizing: extract
	python3 circuits/size_network.py --extracted
	python3 circuits/size_network.py --word-bits 3 --extracted

# datasheet plots from the last sign-off and records runs (needs matplotlib) and pictures of the drawn
# cores, swap and macro
plots:
	python3 doc/plot_curves.py build/signoff/clasp_beam_shifter/spec build/signoff/clasp_beam_shifter/spec/model build/records
	klayout -zz -r layout/plot_layout.py -rd cells="hplp45 hplp90 cross180 clasp_macro clasp_macro3"

# compression, AM-PM and IM3 over input power from the model fitted at tt (long, not in CI)
records: $(SEQUENCER) extract
	signoff sim $(CONFIG) model --corner tt
	python3 model/model_records.py build/signoff/clasp_beam_shifter.sim.model/spec/model/tt

# sparam, wake and function at the crossings of the specification's ranges (once, not in CI)
crossings: $(SEQUENCER)
	tclsh crossings/run.tcl sparam wake function

# 3-bit path with vdd at 0 V, eight words at tt (record, not in CI)
unpowered: extract
	signoff sim signoff/clasp_beam_shifter3.toml sparam --corner tt --at vdd=0 --out build/unpowered

# sparam of both variants with each coil, every coil, the coils' Q and their feeds moved, at three
# corners (record, not in CI)
coil-tolerance: extract
	tclsh tolerance/run.tcl
	tclsh tolerance/footprint.tcl

# every bit flipped under RF at the stated maximum input, both ways, both variants (record, not in CI)
HOT_CORNERS ?= tt ss_cold ff_hot
hot-switching: $(SEQUENCER) $(SEQUENCER3)
	@for corner in $(HOT_CORNERS); do \
	  for variant in clasp_beam_shifter clasp_beam_shifter3; do \
	    echo "== hot switching, $$variant at $$corner"; \
	    signoff sim hot_switching/$${variant}_hot.toml hot_switching --corner $$corner \
	      --out build/hot_switching/$${variant}_$$corner || exit 1; \
	  done; \
	done

# wake, function and compression at ss_cold, each at its deck's step and a quarter of it (long, not in CI)
convergence: $(SEQUENCER)
	tclsh benches/convergence.tcl

clean:
	rm -rf build
