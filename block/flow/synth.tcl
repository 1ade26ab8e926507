# Structural netlist of a block from the cells' functional models

foreach model $::env(CELL_MODELS) {
    yosys read_verilog -lib $model
}
foreach source $::env(VERILOG_FILES) {
    yosys read_verilog $source
}

yosys hierarchy -check -top $::env(DESIGN_NAME)
yosys check -assert

# no mapping, because the block is written in library cells already
yosys stat
yosys write_verilog -noattr -noexpr $::env(RESULTS_DIR)/1_synth.v
