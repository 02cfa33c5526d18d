# Tamdac build

PYTHON := .venv/bin/python
CELLS := dac_unit
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all install gds test signoff check clean tile-drc rtl-params synth
.DELETE_ON_ERROR:

all: install gds

# Python environment
install: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install -e '.[test]'
	touch $@

# Layouts
gds: $(GDS)

$(GDS): build/gds/%.gds: cells/%.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(@D)
	# The PDK's PCell loader writes fixed file names into TMPDIR, so parallel builds each get their own.
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		klayout -zz -r $< -rd out=$@; status=$$?; rm -rf $$scratch; exit $$status

# Encoder parameters, written from the model's limits
rtl-params: install
	$(PYTHON) -m tamdac.encoder > rtl/tree_encoder_params.vh.new
	mv rtl/tree_encoder_params.vh.new rtl/tree_encoder_params.vh

# Encoder synthesis onto the kit's standard cells
synth:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/synth
	yosys -q -l build/synth/tree_encoder.log -c rtl/tree_encoder_synth.tcl

# Abutment tile, run outside CI
tile-drc: build/gds/dac_unit.gds
	klayout -zz -r cells/dac_unit_tile.py -rd unit=$< -rd out=build/gds/dac_unit_tile.gds
	rm -rf build/tile-drc
	python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/dac_unit_tile.gds \
		--topcell=dac_unit_tile --run_dir=build/tile-drc --mp=2 --no_density

# Tests and sign-off
test: install
	$(PYTHON) -m pytest -q tests

signoff: gds
	signoff run signoff/dac32.toml

check:
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf build spec tamdac.egg-info
