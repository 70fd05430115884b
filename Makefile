# ------------------------------------------------------------------------
# Makefile  Build, test and sign off the sehcells library
# ------------------------------------------------------------------------

SHELL         := /bin/bash
.SHELLFLAGS   := -eu -o pipefail -c

PDK_ROOT      ?= /opt/pdk
KLAYOUT_PATH  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON        ?= python3
PYTHON_EXE    ?= /opt/eda/bin/python3
KLAYOUT       ?= klayout
SIGNOFF       ?= signoff

VENV          := .venv
VENV_HDL21    := .venv-hdl21
VENV_PACKAGES := pytest==9.2.0 klayout==0.30.12
HDL21_PACKAGE := ihp-hdl21==7.0.0

CELLS         := sehlat_1
TABLE         := cells/common/cells.toml
CONFIG        := signoff/sehcells.toml
PENDING       := signoff/pending
SIGNOFF_LOG   := build/signoff.log

SCHEMATICS    := $(CELLS:%=build/schematic/%.spice)
LAYOUTS       := $(CELLS:%=build/gds/%.gds)
LEFS          := $(CELLS:%=build/lef/%.lef) build/lef/sehsite.lef
HDL21_SOURCES := cells/netlist.py $(wildcard cells/common/*.py cells/*/schematic.py)
PCELL_SOURCES := $(filter-out pcells/lef_writer.py,$(wildcard pcells/*.py))

export PDK_ROOT KLAYOUT_PATH

.PHONY: all venvs schematics layouts lefs update-lef test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: venvs schematics layouts lefs

# ------------------------------------------------------------------------
# Virtual environments
# ------------------------------------------------------------------------
venvs: $(VENV)/installed $(VENV_HDL21)/installed

$(VENV)/installed: Makefile
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet $(VENV_PACKAGES)
	touch $@

$(VENV_HDL21)/installed: Makefile
	test -x $(VENV_HDL21)/bin/python || $(PYTHON) -m venv $(VENV_HDL21)
	$(VENV_HDL21)/bin/python -m pip install --quiet $(HDL21_PACKAGE)
	touch $@

# ------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------
schematics: $(SCHEMATICS)

$(SCHEMATICS) &: $(HDL21_SOURCES) | $(VENV_HDL21)/installed
	mkdir -p build/schematic
	$(VENV_HDL21)/bin/python cells/netlist.py build/schematic

# ------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------
layouts: $(LAYOUTS)

build/gds/%.gds: cells/$$*/$$*.sticks $(TABLE) $(PCELL_SOURCES)
	mkdir -p $(@D)
	$(KLAYOUT) -zz -r pcells/build_cell.py -rd cell=$* -rd out=$@

# ------------------------------------------------------------------------
# LEF abstracts
# ------------------------------------------------------------------------
lefs: $(LEFS)

build/lef/sehsite.lef: pcells/lef_writer.py
	mkdir -p $(@D)
	$(PYTHON_EXE) pcells/lef_writer.py --site $@

build/lef/%.lef: build/gds/%.gds $(TABLE) pcells/lef_writer.py
	mkdir -p $(@D)
	$(PYTHON_EXE) pcells/lef_writer.py --gds $< --cell $* --table $(TABLE) --out $@

# The committed copies under lef/ are compared with build/lef/ by sign-off,
# so they are refreshed only on request, after a layout change.
update-lef: $(LEFS)
	cp $(LEFS) lef/

# ------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------
# pytest exits 5 when it collects nothing, which must fail the run.
test: all
	PDK=ihp-sg13g2 $(VENV)/bin/python -m pytest -q tests || { \
	    status=$$?; [ $$status -ne 5 ] || echo "pytest collected no tests"; exit $$status; }
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee $(SIGNOFF_LOG) || true
	@echo "---------------- $(PENDING)"
	@cat $(PENDING)
	@verdict=$$(grep -v '^[[:space:]]*$$' $(SIGNOFF_LOG) | tail -n 1 || true); \
	case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "sign-off failed: $${verdict:-no verdict}"; exit 1 ;; \
	esac

clean:
	rm -rf build .pytest_cache
	find . -path ./.venv -prune -o -path ./.venv-hdl21 -prune -o -name __pycache__ -type d -prune -exec rm -rf {} +
