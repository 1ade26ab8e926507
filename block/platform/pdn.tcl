# Power grid of the HvSite rows

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Follow-pins on the Metal1 rails and straps on Metal4, because a Metal2 strap over a row would cover pins that
# each sit under a single Metal2 track. The kit's ring wants a core of 100 um or more, so there is none.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.96} -pitch {24.0} -offset {6.0} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
