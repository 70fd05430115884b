# ------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts configuration of the routed test block
# ------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; the project's
# Makefile target `block` sets SEHCELLS, the root of the project,
# SEHCELLS_CELLS, the library's cells, and WORK_HOME, and copies the
# final odb and GDS to build/block.  The library's views are the ones
# just built in build/, so the block uses the cells as now drawn.

export DESIGN_NAME     = sehblock
export DESIGN_NICKNAME = sehblock
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(SEHCELLS)/block/sehblock.v
export SDC_FILE        = $(SEHCELLS)/block/sehblock.sdc

# The library's views: the site first, then the cells.
export ADDITIONAL_LEFS = $(SEHCELLS)/build/lef/sehsite.lef \
                         $(SEHCELLS_CELLS:%=$(SEHCELLS)/build/lef/%.lef)
export ADDITIONAL_LIBS      = $(SEHCELLS)/build/lib/sehcells_typ_1p20V_25C.lib
# The platform builds its LIB_FILES from the per-corner lists.
export ADDITIONAL_TYP_LIBS  = $(SEHCELLS)/build/lib/sehcells_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(SEHCELLS)/build/lib/sehcells_slow_1p08V_125C.lib
export ADDITIONAL_GDS  = $(SEHCELLS_CELLS:%=$(SEHCELLS)/build/gds/%.gds)

# Double rows of SehSite beside the kit's CoreSite rows (architecture
# Section 4.1).  Placement of the kit cells stays on CoreSite.
export ADDITIONAL_SITES = SehSite
export PLACE_SITE       = CoreSite

# The platform's power ring needs a core of 100 um or more.
# The core's corner lies on the 0.48 um site grid.
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20.16 20.16 139.68 139.68

export PLACE_DENSITY = 0.60

# Fill cells alone: the kit's decap cells break rule M1.b in its DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The only seed of the flow, fixed.
export OR_SEED = 1
