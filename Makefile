# ============================================================================
# Makefile    build and test of the hedgerail cell library
# ============================================================================

CELLS        := hr_tdpl_inv_1 hr_sabl_inv_1 hr_tdpl_and2_1 hr_sabl_and2_1 hr_tdpl_xor2_1 hr_sabl_xor2_1
TDPL_CELLS   := $(filter hr_tdpl_%,$(CELLS))
CONFIG       := signoff/hedgerail.toml
VENV         := build/venv
PYTHON       := $(VENV)/bin/python
KIT_KLAYOUT  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
PY_PACKAGES  := pytest pyyaml klayout numpy matplotlib
STAGE        :=

CORNERS      := typ_1p20V_25C slow_1p08V_125C
TYPICAL      := typ_1p20V_25C

GDS          := $(CELLS:%=build/gds/%.gds)
EXTRACTED    := $(CELLS:%=build/extracted/%.spice)
LIBS         := $(CORNERS:%=build/lib/hedgerail_%.lib)
SPECIFY      := $(CELLS:%=build/verilog/%_specify.vh)
LAYOUT_LIB   := $(wildcard layout/lib/*.rb) layout/slice_template.yaml
DESCRIPTIONS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).yaml)
CHARACTERISER := hedgerail/characterise.py hedgerail/description.py hedgerail/energy.py hedgerail/liberty.py hedgerail/spice.py
METER        := hedgerail/energy.py hedgerail/description.py hedgerail/spice.py
HISTORY      := history_tdpl_xor2 loaded_tdpl_xor2 history_sabl_xor2 held_sabl_xor2 history_sabl_and2 held_sabl_and2
INVERTERS    := energy_tdpl_inv energy_sabl_inv
AND2         := energy_tdpl_and2 energy_sabl_and2
XOR2         := energy_tdpl_xor2 energy_sabl_xor2

.PHONY: all deps layout rules extract balance lef characterise specify outputs energy history views test pytest signoff figures clean
.DELETE_ON_ERROR:

all: layout rules extract balance lef characterise specify outputs energy

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

deps: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet $(PY_PACKAGES)
	touch $@

# ----------------------------------------------------------------------------
# Layout and slice rule deck
# ----------------------------------------------------------------------------

layout: $(GDS)

# The kit's PCell library writes its preprocessed modules to fixed names in
# the temporary folder and deletes them after loading, so two KLayout runs
# side by side can lose a module. Each run therefore gets a folder of its own.
build/gds/%.gds: layout/cells/%.rb $(LAYOUT_LIB)
	@mkdir -p $(@D)
	scratch=$$(mktemp -d) && status=0 && \
	    TMPDIR=$$scratch KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r $< -rd out=$@ || status=$$?; \
	    rm -rf $$scratch; exit $$status

rules: $(GDS) deps
	$(PYTHON) -m hedgerail.slicecheck $(GDS)

# ----------------------------------------------------------------------------
# Extraction and views
# ----------------------------------------------------------------------------

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds
	signoff extract $(CONFIG) $*

# Sense-node couplings of each TDPL cell against their mirror images
balance: $(TDPL_CELLS:%=build/extracted/%.spice) deps
	$(PYTHON) -m hedgerail.balance $(TDPL_CELLS:%=build/extracted/%.spice)

lef: build/lef/hedgerail.lef

build/lef/hedgerail.lef: $(GDS) hedgerail/lef.py hedgerail/template.py layout/slice_template.yaml $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m hedgerail.lef --gds-dir build/gds --out $@ $(CELLS)

# ----------------------------------------------------------------------------
# Characterisation and Verilog delays
# ----------------------------------------------------------------------------

characterise: $(LIBS)

$(LIBS) &: $(EXTRACTED) build/lef/hedgerail.lef $(DESCRIPTIONS) $(CHARACTERISER) signoff/hedgerail.limits.toml $(VENV)/.installed
	$(PYTHON) -m hedgerail.characterise $(CELLS)

specify: $(SPECIFY)

outputs: $(LIBS) deps
	$(PYTHON) -m hedgerail.outputs --lib build/lib/hedgerail_$(TYPICAL).lib $(CELLS)

build/verilog/%_specify.vh: build/lib/hedgerail_$(TYPICAL).lib hedgerail/specify.py hedgerail/liberty.py $(VENV)/.installed
	$(PYTHON) -m hedgerail.specify --lib $< $*

# ----------------------------------------------------------------------------
# Energy benches
# ----------------------------------------------------------------------------
# signoff runs the same benches on its own extraction and judges them. These
# runs leave each cycle's energy in build/energy/BENCH/CORNER/ORDER/energy.csv
# and the supply current overlay of the typical corner.

energy: build/energy/energy_inv.png build/energy/energy_and2.png build/energy/energy_xor2.png

build/energy/energy_inv.png: $(EXTRACTED) $(DESCRIPTIONS) $(METER) signoff/hedgerail.limits.toml $(VENV)/.installed
	$(PYTHON) -m hedgerail.energy $(INVERTERS) --figure $@

build/energy/energy_and2.png: $(EXTRACTED) $(DESCRIPTIONS) $(METER) signoff/hedgerail.limits.toml $(VENV)/.installed
	$(PYTHON) -m hedgerail.energy $(AND2) --figure $@

build/energy/energy_xor2.png: $(EXTRACTED) $(DESCRIPTIONS) $(METER) signoff/hedgerail.limits.toml $(VENV)/.installed
	$(PYTHON) -m hedgerail.energy $(XOR2) --figure $@

# ----------------------------------------------------------------------------
# Protocol history bench
# ----------------------------------------------------------------------------
# signoff runs this bench and judges its rows. This target runs it alone and
# prints every edge beside its table, into build/history/BENCH/CORNER/.

history: $(EXTRACTED) $(LIBS) deps
	$(PYTHON) -m hedgerail.history $(HISTORY)

# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------
# CI never runs this target. A view committed without it fails the rebuilt
# check, which compares each committed copy with the one just built.

views: lef characterise specify
	cp build/lef/hedgerail.lef lef/hedgerail.lef
	mkdir -p lib
	cp $(LIBS) lib/
	for cell in $(CELLS); do cp build/verilog/$${cell}_specify.vh cells/$$cell/; done

figures: $(GDS) build/energy/energy_inv.png build/energy/energy_and2.png build/energy/energy_xor2.png
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/figure.rb \
	    -rd gds=build/gds/hr_tdpl_inv_1.gds -rd png=doc/figures/hr_tdpl_inv_1.png
	cp build/energy/energy_inv.png build/energy/energy_and2.png build/energy/energy_xor2.png doc/figures/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# .ci/run sets STAGE to its timing script, which then wraps each recipe below
# and names the row after the target.
TIMED         = $(if $(STAGE),$(STAGE) $@)

test: pytest signoff

pytest: deps
	$(TIMED) $(PYTHON) -m pytest -q -rxX tests

signoff:
	$(TIMED) signoff run $(CONFIG)

clean:
	rm -rf build/gds build/lef build/extracted build/lib build/verilog build/characterise build/energy build/history build/signoff
