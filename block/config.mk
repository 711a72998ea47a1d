# ORFS design of the routed block, run by make block from the project's root
ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
BUILD = $(ROOT)/build/block

export DESIGN_NAME = polsh_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(BUILD)/platform
export WORK_HOME = $(BUILD)/flow

export SYNTH_NETLIST_FILES = $(BUILD)/polsh_block.v
export SDC_FILE = $(ROOT)/block/constraint.sdc

# Our site, read before the cells that name it, our cells and our typical Liberty. The kit's cells stay loaded because the resizer stops
# when it finds no buffer. The block report fails on any kit cell in the block, and GDS_FILES
# holds only ours, so the final merge would stop too.
SITE_LEF = $(ROOT)/build/lef/polsh_site.lef
export ADDITIONAL_LEFS = $(SITE_LEF) $(filter-out $(SITE_LEF),$(sort $(wildcard $(ROOT)/build/lef/*.lef)))
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ROOT)/build/lib/polsh_typ.lib
export GDS_FILES = $(sort $(wildcard $(ROOT)/build/gds/*.gds))

# Ports stay unbuffered, since a buffer would be a kit cell
export DONT_BUFFER_PORTS = 1

# The platform sets its own site without ?=, so ours must override it
override PLACE_SITE = polsh_site
export PLACE_SITE

export TAPCELL_TCL = $(ROOT)/block/tapcell.tcl
export PDN_TCL = $(ROOT)/block/pdn.tcl

# No filler step until we draw FILL, because filler placement with the kit's fill cells stops
# on our rows (DPL-0002). Our cells stay clean across empty gaps.
export FILL_CELLS =

# The segments between TAPs must take LSUP_X1, 13.92 um wide, and at 50% the first segment of
# every other row is only 13.44 um, which leaves no room for sixteen of them
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65
export OR_SEED = 1
