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
VENV_PACKAGES := pytest==9.2.0 klayout==0.30.12 docutils==0.23.2
HDL21_PACKAGE := ihp-hdl21==7.0.0

CELLS         := sehlat_1 sedff_t1_1
CORNERS       := tt ss
LIBRARIES     := sehcells_typ_1p20V_25C sehcells_slow_1p08V_125C
TABLE         := cells/common/cells.toml
TABLE_FILES   := $(TABLE) cells/table.py
CONFIG        := signoff/sehcells.toml
PENDING       := signoff/pending
SIGNOFF_LOG   := build/signoff.log

SCHEMATICS    := $(CELLS:%=build/schematic/%.spice)
LAYOUTS       := $(CELLS:%=build/gds/%.gds)
LEFS          := $(CELLS:%=build/lef/%.lef) build/lef/sehsite.lef
EXTRACTED     := $(CELLS:%=build/extracted/%.spice)
RESULTS       := build/char/results.stamp
LIBERTY       := $(LIBRARIES:%=build/lib/%.lib)
VERILOG       := $(CELLS:%=build/verilog/%.v)
DATASHEETS    := $(CELLS:%=build/datasheets/%.rst)
HDL21_SOURCES := cells/netlist.py $(wildcard cells/common/*.py cells/*/schematic.py)
PCELL_SOURCES := $(filter-out pcells/lef_writer.py,$(wildcard pcells/*.py))
CHAR_SOURCES  := char/characterise.py char/flipflop.py char/stimulus.py char/search.py char/settings.toml $(wildcard sim/*.py) $(TABLE_FILES)
KIT_LIBERTY   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
KIT_LEF       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
SCANHOLD_US   := 1.278
SCANHOLD_RUN  := benches/scan_hold.py at ss on the schematic, doc/circuits.rst Section 3
FLOW_HOME     ?= /opt/orfs/flow
NUM_CORES     ?= $(shell nproc)
BLOCK         := build/block/6_final.odb build/block/6_final.gds
BLOCK_SOURCES := block/config.mk block/sehblock.v block/sehblock.sdc
BLOCK_WORK    := build/block/flow
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/sehblock/base

export PDK_ROOT KLAYOUT_PATH

.PHONY: all venvs schematics layouts lefs extracted liberty verilog datasheets block block-report update-lef update-views test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: venvs schematics layouts lefs liberty verilog datasheets block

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

build/lef/%.lef: build/gds/%.gds $(TABLE_FILES) pcells/lef_writer.py
	mkdir -p $(@D)
	$(PYTHON_EXE) pcells/lef_writer.py --gds $< --cell $* --table $(TABLE) --out $@

# The committed copies under lef/ are compared with build/lef/ by sign-off,
# so they are refreshed only on request, after a layout change.
update-lef: $(LEFS)
	cp $(LEFS) lef/

# ------------------------------------------------------------------------
# Extraction and characterisation
# ------------------------------------------------------------------------
extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/schematic/%.spice signoff/sehcells.toml
	$(SIGNOFF) extract $(CONFIG) $*

# One run characterises every cell at every corner, so that the pool
# keeps all cores busy.
$(RESULTS): $(EXTRACTED) $(CHAR_SOURCES)
	mkdir -p $(@D)
# Both kinds of cell plan more session steps than the line of architecture
# Section 9, which signoff/pending lists, so the run is let past it.
	$(PYTHON) char/characterise.py $(CELLS) $(CORNERS:%=--corner %) --build $(@D) --over-budget
	touch $@

liberty: $(LIBERTY)

build/lib/sehcells_typ_1p20V_25C.lib: $(RESULTS) char/liberty.py $(LEFS) $(TABLE_FILES)
	$(PYTHON) char/liberty.py $(CELLS) --corner tt --lef build/lef --out $(@D)

build/lib/sehcells_slow_1p08V_125C.lib: $(RESULTS) char/liberty.py $(LEFS) $(TABLE_FILES)
	$(PYTHON) char/liberty.py $(CELLS) --corner ss --lef build/lef --out $(@D)

# ------------------------------------------------------------------------
# Verilog models and datasheets
# ------------------------------------------------------------------------
verilog: $(VERILOG)

build/verilog/%.v: $(LIBERTY) char/verilog.py $(TABLE_FILES)
	mkdir -p $(@D)
	$(PYTHON) char/verilog.py $(LIBERTY:%=--lib %) --cell $* --table $(TABLE) --out $@

datasheets: $(DATASHEETS)

build/datasheets/sehlat_1.rst: $(LIBERTY) build/lef/sehlat_1.lef char/datasheet.py char/verilog.py $(TABLE_FILES)
	mkdir -p $(@D)
	$(PYTHON) char/datasheet.py --cell sehlat_1 --table $(TABLE) \
	    --lib tt=build/lib/sehcells_typ_1p20V_25C.lib --lib ss=build/lib/sehcells_slow_1p08V_125C.lib \
	    --lef build/lef/sehlat_1.lef --kit-cell sg13g2_dlhq_1 \
	    --kit-lib tt=$(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib \
	    --kit-lib ss=$(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib \
	    --kit-lef $(KIT_LEF) --out $@

# The scan-hold time is a reported figure of the scan-hold bench at ss on
# the schematic (doc/circuits.rst, Section 3).
build/datasheets/sedff_t1_1.rst: $(LIBERTY) build/lef/sedff_t1_1.lef char/datasheet.py char/verilog.py $(TABLE_FILES)
	mkdir -p $(@D)
	$(PYTHON) char/datasheet.py --cell sedff_t1_1 --table $(TABLE) \
	    --lib tt=build/lib/sehcells_typ_1p20V_25C.lib --lib ss=build/lib/sehcells_slow_1p08V_125C.lib \
	    --lef build/lef/sedff_t1_1.lef --kit-cell sg13g2_dfrbp_1 --kit-cell sg13g2_sdfrbp_1 \
	    --kit-lib tt=$(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib \
	    --kit-lib ss=$(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib \
	    --kit-lef $(KIT_LEF) --scanhold-us $(SCANHOLD_US) --scanhold-run "$(SCANHOLD_RUN)" --out $@

# Liberty, Verilog and datasheets are compared with their committed
# copies by sign-off, like the LEF.
update-views: $(LIBERTY) $(VERILOG) $(DATASHEETS)
	mkdir -p lib doc/datasheets
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/
	cp $(DATASHEETS) doc/datasheets/

# ------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------
# OpenROAD-flow-scripts on ihp-sg13g2 with the library's views just built.
# Each build starts from an empty work folder.  TMPDIR is short because
# Yosys's abc hangs on a long one where TERM is unset, as under CI.
block: $(BLOCK)

$(BLOCK) &: $(BLOCK_SOURCES) $(LAYOUTS) $(LEFS) $(LIBERTY)
	rm -rf $(BLOCK_WORK) $(BLOCK)
	mkdir -p $(BLOCK_WORK)
	start=$$(date +%s); \
	TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk SEHCELLS=$(CURDIR) SEHCELLS_CELLS="$(CELLS)" \
	    WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(NUM_CORES) \
	    > $(BLOCK_WORK)/flow.log 2>&1 || { tail -n 40 $(BLOCK_WORK)/flow.log; exit 1; }; \
	echo "$$(( $$(date +%s) - start )) $(NUM_CORES)" > $(BLOCK_WORK)/wall_seconds
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

# The figures of doc/block.rst, from the last build's metrics and logs.
block-report: $(BLOCK) block/report.py
	$(PYTHON) block/report.py --work $(BLOCK_WORK) --design sehblock --platform ihp-sg13g2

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
