# Floorplan, placement and routing of a block on the HvSite platform

set results $::env(RESULTS_DIR)
set design $::env(DESIGN_NAME)
set_thread_count $::env(THREADS)

proc stage {name} {
    puts "=== $name"
}

proc count_masters {} {
    set counts [dict create]
    foreach inst [[ord::get_db_block] getInsts] {
        dict incr counts [[$inst getMaster] getName]
    }
    dict for {master count} $counts {
        puts "instances of $master: $count"
    }
}

# views
read_lef $::env(TECH_LEF)
foreach lef $::env(SC_LEF) {
    read_lef $lef
}
foreach lib $::env(LIB_FILES) {
    read_liberty $lib
}
read_verilog $results/1_synth.v
link_design $design

# floorplan, refused off the row and track grids
stage floorplan
source block/flow/floorplan_grid.tcl
check_floorplan_grid
initialize_floorplan -site $::env(PLACE_SITE) -die_area $::env(DIE_AREA) -core_area $::env(CORE_AREA)
source $::env(MAKE_TRACKS)

# taps and power grid
stage taps
source $::env(TAPCELL_TCL)
count_masters
stage pdn
source $::env(PDN_TCL)
pdngen

# placement, with the pins placed once the cells have a first position
stage placement
global_placement -skip_io -density $::env(PLACE_DENSITY)
place_pins -hor_layers $::env(IO_PLACER_H) -ver_layers $::env(IO_PLACER_V)
global_placement -density $::env(PLACE_DENSITY)
detailed_placement
report_design_area
filler_placement $::env(FILL_CELLS)
check_placement -verbose
write_db $results/3_place.odb

# routing
stage routing
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
global_route -verbose
detailed_route \
    -output_drc $results/5_route_drc.rpt \
    -verbose 1

write_db $results/6_final.odb
write_def $results/6_final.def
write_verilog $results/6_final.v

# parasitics of the routed wires
stage extraction
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $results/6_final.spef

# figures for the block's documentation
stage report
count_masters
set block [ord::get_db_block]
set core [$block getCoreArea]
puts [format "core %.2f x %.2f um in %d rows" \
    [ord::dbu_to_microns [$core dx]] [ord::dbu_to_microns [$core dy]] [llength [$block getRows]]]
