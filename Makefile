# Tamdac build

PYTHON := .venv/bin/python
ARRAYS := dac8 dac16 dac32
GDS := $(ARRAYS:%=build/gds/%.gds)
LAYOUT_SOURCES := $(wildcard tamdac/layout/*.py) tamdac/placement.py

.PHONY: all install sizing sweeps gds layouts layout-check floorplan wiring test signoff check clean rtl-params synth \
	netlist mc500 study ripple-transient lumped
.DELETE_ON_ERROR:

all: install sizing gds build/lumped/dac32.spice

# Python environment
install: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install -e '.[test]'
	touch $@

# Kit sweeps and sizes, ahead of the layouts
SWEEPS := build/sizing/sweeps
SIZING_INPUTS := tamdac/characterise.py tamdac/bench.py tamdac/kit.py cells/dac_unit.spice signoff/dac32.limits.toml

sizing: build/sizing/dac32.json

$(SWEEPS)/.done: $(SIZING_INPUTS) | install
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON) -m tamdac characterise --out $(SWEEPS)
	touch $@

build/sizing/dac32.json: $(SWEEPS)/.done tamdac/sizing.py
	$(PYTHON) -m tamdac size --sweeps $(SWEEPS) --out $@

# Committed copies of the sweeps, which the tests read
sweeps: install
	$(PYTHON) -m tamdac characterise --out tests/cases

# Layouts of the unit, the dummy and each array, from its placement and the sizes
gds: $(GDS)

$(GDS): build/gds/%.gds: cells/%.placement $(LAYOUT_SOURCES) build/sizing/dac32.json | install
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON) -m tamdac compile --elements $(subst dac,,$*)

# Layouts from the present sizes alone, which the planted layout faults rebuild
layouts: install
	set -e; for array in $(ARRAYS); do $(PYTHON) -m tamdac compile --elements $${array#dac}; done

# Guard ring and dummies of every array, read from the GDS as built
layout-check:
	$(PYTHON) -m tamdac.layout.check $(GDS)

# Floor plan of dac32 for the datasheet
floorplan: build/gds/dac32.gds
	$(PYTHON) -m tamdac.layout.floorplan build/gds/dac32.gds doc/dac32_floorplan.png --command "make floorplan"

# Extraction of dac32 with R and C, which the wiring table and the lumped netlist read
# The lumped netlist is the configuration's extraction of dac32, so signoff extract runs without it (-D lumped=).
EXTRACT_INPUTS := build/gds/dac32.gds cells/dac32.spice cells/dac_unit.spice signoff/dac32.toml
EXTRACT = started=$$(date +%s) && signoff extract signoff/dac32.toml dac32 -D lumped= && \
	echo "extract: signoff extract took $$(($$(date +%s) - started)) s"

build/extracted/dac32.spice: $(EXTRACT_INPUTS) | install
	$(EXTRACT)

# Wiring of the drawn dac32, which the sizing tool reads from cells/dac32.wiring
WIRING_INPUTS := build/gds/dac32.gds tamdac/wiring.py tamdac/weights.py cells/dac32.spice cells/dac_unit.spice \
	signoff/dac32.toml

build/wiring/dac32.wiring: build/extracted/dac32.spice $(WIRING_INPUTS)
	$(PYTHON) -m tamdac.wiring build/extracted/dac32.spice --out $@ --command "make $@"

wiring: build/gds/dac32.gds install
	$(EXTRACT)
	$(PYTHON) -m tamdac.wiring build/extracted/dac32.spice --out cells/dac32.wiring --command "make wiring"

# Netlist of dac32 that signoff simulates: the extraction with each net's coupling lumped on one node
# Where the extraction attaches the coupling, the LU factors fill in, and a transient would take hours.
LUMP = $(PYTHON) -m tamdac.lumping build/extracted/dac32.spice --layout build/gds/dac32.gds --out build/lumped/dac32.spice

build/lumped/dac32.spice: build/extracted/dac32.spice tamdac/lumping.py
	$(LUMP)

lumped: build/gds/dac32.gds install
	$(EXTRACT)
	$(LUMP)

# Encoder parameters, written from the model's limits
rtl-params: install
	$(PYTHON) -m tamdac.encoder > rtl/tree_encoder_params.vh.new
	mv rtl/tree_encoder_params.vh.new rtl/tree_encoder_params.vh

# Array placements and schematics, written by the placer and netlister
netlist: install
	set -e; for elements in 8 16 32; do \
		cell=cells/dac$$elements; \
		$(PYTHON) -m tamdac.placement place $$elements > $$cell.placement.new || { rm -f $$cell.placement.new; exit 1; }; \
		mv $$cell.placement.new $$cell.placement; \
		$(PYTHON) -m tamdac.placement netlist $$cell.placement > $$cell.spice.new || { rm -f $$cell.spice.new; exit 1; }; \
		mv $$cell.spice.new $$cell.spice; \
	done

# Encoder synthesis onto the kit's standard cells
synth:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/synth
	yosys -q -l build/synth/tree_encoder.log -c rtl/tree_encoder_synth.tcl

# Loop bench over 500 mismatch samples, run outside CI
MC_RUN := build/signoff/dac32.sim.loop/spec/loop
mc500: install
	run="It ran on $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- tamdac cells signoff || echo ', with local changes in tamdac, cells or signoff,') on $$(nproc) cores." && \
	signoff sim signoff/dac32.toml loop --schematic --samples 500 -D lumped= && \
	$(PYTHON) -m tamdac.report $(MC_RUN) --samples 500 --command "make mc500" --run "$$run" \
		> doc/loop_mc500.md.new || { rm -f doc/loop_mc500.md.new; exit 1; }
	mv doc/loop_mc500.md.new doc/loop_mc500.md

# Encoder study on the weights of the mc500 run, outside CI
study: install
	$(PYTHON) -m tamdac.study --weights $(MC_RUN)

# Ripple transient of one extracted unit cell against its quasi-static reading, outside CI
# Two ripple periods at 1 kHz would take hours on the extracted cell, so the transient runs at 10 kHz.
RIPPLE_RUN := build/ripple-transient
ripple-transient: install $(GDS)
	started=$$(date +%s) && \
	run="It ran on $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- tamdac cells benches signoff)" || echo ', with local changes in tamdac, cells, benches or signoff,') with one core for each simulation." && \
	signoff sim signoff/dac32.toml unit --corner tt --out $(RIPPLE_RUN)/unit -D lumped= && \
	$(PYTHON) -m tamdac.ripple_transient --netlist $(RIPPLE_RUN)/unit/spec/unit/tt/cells.spice --out $(RIPPLE_RUN) \
		--source "The extracted cell is the netlist with wire resistance and capacitance that \`signoff sim signoff/dac32.toml unit --corner tt\` writes from the layout of \`make gds\`." \
		--fripple 10e3 --command "make ripple-transient" --run "$$run" --started $$started \
		> doc/ripple_transient.md.new || { rm -f doc/ripple_transient.md.new; exit 1; }
	mv doc/ripple_transient.md.new doc/ripple_transient.md

# Tests and sign-off
# The tests compare the kit's tables that make sizing writes and the wiring table, and run one worker a core.
TEST_JOBS ?= $(shell nproc)

test: install $(SWEEPS)/.done $(GDS) build/wiring/dac32.wiring build/lumped/dac32.spice
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) --dist loadgroup --durations=10 tests

signoff: gds build/lumped/dac32.spice
	signoff run signoff/dac32.toml

# Time each half, so that every CI log gives both
check:
	@start=$$(date +%s) && $(MAKE) test && echo "check: tests took $$(($$(date +%s) - start)) s"
	$(MAKE) layout-check
	@start=$$(date +%s) && $(MAKE) signoff && echo "check: signoff took $$(($$(date +%s) - start)) s"

clean:
	rm -rf build spec tamdac.egg-info
