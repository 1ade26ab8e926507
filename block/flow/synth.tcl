# Structural netlist of a block from the cells' functional models

foreach model $::env(CELL_MODELS) {
    yosys read_verilog -lib $model
}
foreach source $::env(VERILOG_FILES) {
    yosys read_verilog $source
}

yosys hierarchy -check -top $::env(DESIGN_NAME)
yosys check -assert

# No mapping, because the block is written in library cells already. Constants go onto one tie cell,
# because OpenROAD would turn a literal 1 into a power net that TritonRoute refuses.
yosys hilomap -singleton -hicell {*}$::env(TIEHI_CELL_AND_PORT) -locell {*}$::env(TIELO_CELL_AND_PORT)
yosys stat
yosys write_verilog -noattr -noexpr $::env(RESULTS_DIR)/1_synth.v
