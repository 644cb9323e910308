# column8 ORFS configuration

COLUMN8_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(COLUMN8_DIR)/../..)
ZARCOL_CELLS := zarcol_pfbias zarcol_pfbuf_t3_1 zarcol_pfrx_1 zarcol_pfkeep_1

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = column8
export DESIGN_NICKNAME = column8

# Netlist from the project's own Yosys script, which keeps the bus drivers
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/column8/synth/column8.v
export SDC_FILE = $(COLUMN8_DIR)/column8.sdc
export COLUMN8_SDC = $(SDC_FILE)

# Own cells
export ADDITIONAL_LEFS = $(foreach cell,$(ZARCOL_CELLS),$(PROJECT_ROOT)/views/lef/$(cell).lef)
export ADDITIONAL_TYP_LIBS = $(PROJECT_ROOT)/views/lib/zarcol_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_ROOT)/views/lib/zarcol_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PROJECT_ROOT)/views/lib/zarcol_fast_1p32V_m40C.lib
export ADDITIONAL_GDS = $(foreach cell,$(ZARCOL_CELLS),$(PROJECT_ROOT)/build/gds/$(cell).gds)
export CORNERS = slow fast

# Floorplan: zarcol_pfbias is 49.92 um wide, so the core is 200 sites by 28 rows
export DIE_AREA = 0 0 105.6 113.4
export CORE_AREA = 4.8 3.78 100.8 109.62
export PRE_FLOORPLAN_TCL = $(COLUMN8_DIR)/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(COLUMN8_DIR)/post_floorplan.tcl
export MAKE_TRACKS = $(COLUMN8_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(COLUMN8_DIR)/fastroute.tcl
export PDN_TCL = $(COLUMN8_DIR)/pdn.tcl

# Placement
export PLACE_DENSITY = 0.60
export GPL_TIMING_DRIVEN = 0

# Clock tree: the kit's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COLUMN8_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Routing and fill, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
