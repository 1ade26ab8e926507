# Views of the HvSite platform, relative to the project root, under the names that OpenROAD-flow-scripts uses

export PLATFORM = udgrid-hv
export PLATFORM_DIR ?= block/platform

export TECH_LEF ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF ?= lef/site.lef lef/inv_1_hv.lef lef/tap_hv.lef lef/tie_hv.lef lef/xx2_hv.lef lef/ha_1_hv.lef \
    lef/fa18_hv.lef lef/inv_4_hv.lef lef/buf_4_hv.lef
export TYP_LIB_FILES ?= lib/typ/inv_1_hv.lib lib/typ/tie_hv.lib lib/typ/xx2_hv.lib lib/typ/ha_1_hv.lib \
    lib/typ/fa18_hv.lib lib/typ/inv_4_hv.lib lib/typ/buf_4_hv.lib
export SLOW_LIB_FILES ?= lib/slow/inv_1_hv.lib lib/slow/tie_hv.lib lib/slow/xx2_hv.lib lib/slow/ha_1_hv.lib \
    lib/slow/fa18_hv.lib lib/slow/inv_4_hv.lib lib/slow/buf_4_hv.lib
export LIB_FILES ?= $(TYP_LIB_FILES)
export GDS_FILES ?= build/gds/inv_1_hv.gds build/gds/tap_hv.gds build/gds/tie_hv.gds build/gds/xx2_hv.gds \
    build/gds/ha_1_hv.gds build/gds/fa18_hv.gds build/gds/inv_4_hv.gds build/gds/buf_4_hv.gds
export CELL_MODELS ?= cells/inv_1_hv.v cells/tap_hv.v cells/tie_hv.v cells/xx2_hv.v cells/ha_1_hv.v \
    cells/fa18_hv.v cells/inv_4_hv.v cells/buf_4_hv.v

# the constant of the increment lane
export TIEHI_CELL_AND_PORT = tie_hv HI
export TIELO_CELL_AND_PORT = tie_hv LO
export GDS_LAYER_MAP ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
export KLAYOUT_LAYER_PROPERTIES ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
export RCX_RULES ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules

export PLACE_SITE = HvSite
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal4
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2

export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl

# port drive and load of the limit checks
export INPUT_DRIVER_CELL_AND_PIN ?= inv_1_hv Y
export OUTPUT_LOAD_PF ?= 0.01

# tap_hv fills every gap until FILL_1 and FILL_4 exist
export TAP_CELL_NAME = tap_hv
export FILL_CELLS ?= tap_hv
