# Block flow on the HvSite platform, run from the project root with DESIGN_CONFIG set

include $(DESIGN_CONFIG)
include block/platform/paths.mk

export RESULTS_DIR := build/block/$(DESIGN_NAME)
export THREADS ?= 2
YOSYS ?= yosys
OPENROAD ?= openroad
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.DELETE_ON_ERROR:

PLATFORM_SCRIPTS := $(MAKE_TRACKS) $(TAPCELL_TCL) $(PDN_TCL) block/platform/paths.mk

.PHONY: block png
block: $(RESULTS_DIR)/6_final.gds $(RESULTS_DIR)/limits_typ.pass $(RESULTS_DIR)/limits_slow.pass

$(RESULTS_DIR)/1_synth.v: $(VERILOG_FILES) $(CELL_MODELS) block/flow/synth.tcl $(DESIGN_CONFIG)
	mkdir -p $(RESULTS_DIR)
	$(YOSYS) -q -l $(RESULTS_DIR)/1_synth.log -c block/flow/synth.tcl

# the DEF, the final netlist and the SPEF are written in the same run
$(RESULTS_DIR)/6_final.odb: $(RESULTS_DIR)/1_synth.v $(SC_LEF) $(LIB_FILES) $(RCX_RULES) $(PLATFORM_SCRIPTS) block/flow/pnr.tcl block/flow/floorplan_grid.tcl $(DESIGN_CONFIG)
	$(OPENROAD) -exit -no_init -threads $(THREADS) -log $(RESULTS_DIR)/pnr.log block/flow/pnr.tcl

# OpenSTA's limits at each corner. A violation fails the build and leaves limits_CORNER.rpt without the mark.
LIMIT_LIB_FILES_typ = $(TYP_LIB_FILES)
LIMIT_LIB_FILES_slow = $(SLOW_LIB_FILES)
$(RESULTS_DIR)/limits_%.pass: $(RESULTS_DIR)/6_final.odb $(TYP_LIB_FILES) $(SLOW_LIB_FILES) block/flow/limits.tcl $(DESIGN_CONFIG)
	rm -f $(RESULTS_DIR)/limits_$*.rpt
	CORNER=$* CORNER_LIB_FILES="$(LIMIT_LIB_FILES_$*)" \
	    $(OPENROAD) -exit -no_init -threads 1 -log $(RESULTS_DIR)/limits_$*.log block/flow/limits.tcl
	touch $@

$(RESULTS_DIR)/6_final.gds: $(RESULTS_DIR)/6_final.odb $(GDS_FILES) block/flow/merge_gds.py
	$(KLAYOUT_PYTHON) block/flow/merge_gds.py --def $(RESULTS_DIR)/6_final.def --design $(DESIGN_NAME) \
	    --lef $(TECH_LEF) $(SC_LEF) --map $(GDS_LAYER_MAP) --gds $(GDS_FILES) -o $@

png: $(RESULTS_DIR)/6_final.gds block/flow/render_png.py
	$(KLAYOUT_PYTHON) block/flow/render_png.py $< --design $(DESIGN_NAME) \
	    --layers $(KLAYOUT_LAYER_PROPERTIES) -o doc/$(DESIGN_NAME).png
