# icefield-channel

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/channel.toml
CONFIGS := signoff/channel.toml signoff/csa_core.toml

.PHONY: all rtl system crossings datasheet-runs figures test pytest signoff pending generated clean

all: rtl layout

include layout/layout.mk

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# main job: the whole channel with the sequencer at tt, and its plot
system: rtl layout
	$(SIGNOFF) sim $(CONFIG) system --corner tt --samples 0
	$(PYTHON) -m icefield.plots system build/signoff/channel.sim.system/spec/system/tt build/plots/system_tt.png

# outside CI: each block's shortest testbench at the four crossings
CROSSINGS := ss_hot_low,ff_hot_low,ff_hot_rc_high,ss_cold_rc_low
crossings: rtl layout
	$(SIGNOFF) sim benches/crossings.toml loops pulse testpulse threshold startup --corner $(CROSSINGS) --samples 0

# outside CI: the datasheet's runs, one folder for each corner and one for its noise
# The commands run one after another, so that no two share the worktree at once.
DATASHEET := build/datasheet
DATASHEET_CORNERS := tt ss_cold ff_hot
LEAKAGES := 0.4p,1p,2p,5p,10p,20p
datasheet-runs: layout
	@status=0; \
	for corner in $(DATASHEET_CORNERS); do \
	  $(SIGNOFF) sim benches/datasheet.toml supply recovery pulse linearity --corner $$corner --samples 0 -j 3 --out $(DATASHEET)/$$corner || status=1; \
	  $(SIGNOFF) sim benches/datasheet.toml noise --corner $$corner --samples 0 -j 3 --at ileak=$(LEAKAGES) --out $(DATASHEET)/noise_$$corner || status=1; \
	done; \
	exit $$status

# datasheet plots from the runs above
figures:
	$(PYTHON) -m icefield.figures $(DATASHEET) doc/figures

# exactly what CI runs: the tests, signoff whole on each configuration, then the open items
test: rtl layout
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) -s pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# generated files, committed with their generators
generated:
	$(PYTHON) benches/gen_system.py
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
