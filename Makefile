# ============================================================================
# Makefile    build and test of the hedgerail cell library
# ============================================================================

CELLS        := hr_tdpl_inv_1 hr_sabl_inv_1
CONFIG       := signoff/hedgerail.toml
VENV         := build/venv
PYTHON       := $(VENV)/bin/python
KIT_KLAYOUT  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
PY_PACKAGES  := pytest pyyaml klayout
STAGE        :=

GDS          := $(CELLS:%=build/gds/%.gds)
LAYOUT_LIB   := $(wildcard layout/lib/*.rb) layout/slice_template.yaml

.PHONY: all deps layout rules extract lef views test pytest signoff figures clean
.DELETE_ON_ERROR:

all: layout rules extract lef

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

build/gds/%.gds: layout/cells/%.rb $(LAYOUT_LIB)
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r $< -rd out=$@

rules: $(GDS) deps
	$(PYTHON) -m hedgerail.slicecheck $(GDS)

# ----------------------------------------------------------------------------
# Extraction and views
# ----------------------------------------------------------------------------

extract: $(GDS)
	signoff extract $(CONFIG) $(CELLS)

lef: build/lef/hedgerail.lef

build/lef/hedgerail.lef: $(GDS) $(wildcard hedgerail/*.py) deps
	@mkdir -p $(@D)
	$(PYTHON) -m hedgerail.lef --gds-dir build/gds --out $@ $(CELLS)

views: lef
	cp build/lef/hedgerail.lef lef/hedgerail.lef

figures: $(GDS)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/figure.rb \
	    -rd gds=build/gds/hr_tdpl_inv_1.gds -rd png=doc/figures/hr_tdpl_inv_1.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# .ci/run sets STAGE to its timing script, which then wraps each recipe below
# and names the row after the target.
TIMED         = $(if $(STAGE),$(STAGE) $@)

test: pytest signoff

pytest: deps
	$(TIMED) $(PYTHON) -m pytest -q tests

signoff:
	$(TIMED) signoff run $(CONFIG)

clean:
	rm -rf build/gds build/lef build/extracted build/signoff
