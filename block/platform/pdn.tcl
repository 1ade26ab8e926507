# Power grid of the HvSite rows

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# strap layout from the core width
set strap_layer Metal4
set strap_width 0.96
set strap_target_pitch 24.0
set block [ord::get_db_block]
set core [$block getCoreArea]
set strap_tracks [lsort -integer -unique [[$block findTrackGrid [[ord::get_db_tech] findLayer $strap_layer]] getGridX]]
set track_pitch [expr {[lindex $strap_tracks 1] - [lindex $strap_tracks 0]}]
if {([$core xMin] - [lindex $strap_tracks 0]) % $track_pitch != 0} {
    error [format "pdn: core edge x = %.3f um is off the %s tracks (pitch %.3f um from x = %.3f um)" \
        [ord::dbu_to_microns [$core xMin]] $strap_layer [ord::dbu_to_microns $track_pitch] \
        [ord::dbu_to_microns [lindex $strap_tracks 0]]]
}
set core_tracks [expr {[$core dx] / $track_pitch}]

# pairs, pitch and offset
# A VSS and a VDD strap form a pair, one pair for every 24 um of core and never fewer than one. pdngen
# measures -offset from the core edge to a strap's centre, so every centre is a whole number of tracks from
# the core edge. Three tracks between centres leave 0.48 um between two straps.
set strap_pairs [expr {max(1, round([ord::dbu_to_microns [$core dx]] / $strap_target_pitch))}]
set half_pitch_tracks [expr {$core_tracks / (2 * $strap_pairs)}]
if {$half_pitch_tracks < 3} {
    error [format "pdn: a core %.2f um wide leaves no room for a VSS and a VDD strap %.2f um wide on %s" \
        [ord::dbu_to_microns [$core dx]] $strap_width $strap_layer]
}
set offset_tracks [expr {($core_tracks - (2 * $strap_pairs - 1) * $half_pitch_tracks) / 2}]
set strap_pitch [ord::dbu_to_microns [expr {2 * $half_pitch_tracks * $track_pitch}]]
set strap_offset [ord::dbu_to_microns [expr {$offset_tracks * $track_pitch}]]
puts [format "pdn: %s straps at a pitch of %.2f um, %d per net, the first centred %.2f um from the core edge" \
    $strap_layer $strap_pitch $strap_pairs $strap_offset]

# grid
# Follow-pins on the Metal1 rails and straps on Metal4, because a Metal2 strap over a row would cover pins that
# each sit under a single Metal2 track. The kit's ring wants a core of 100 um or more, so there is none.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins $strap_layer
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer $strap_layer -width $strap_width -pitch $strap_pitch -offset $strap_offset \
    -extend_to_boundary
add_pdn_connect -grid {grid} -layers [list Metal1 $strap_layer]
