# Die and core of a block against the row and track grids of its platform

namespace eval floorplan_grid {
    variable tracks {}
    variable faults {}
}

proc floorplan_grid::record_tracks {layer args} {
    variable tracks
    dict set tracks $layer $args
}

# The platform script is evaluated with make_tracks recorded rather than run, so the check reads the very
# grid that is laid after the floorplan.
proc floorplan_grid::read_tracks {script} {
    variable tracks
    set tracks {}
    set channel [open $script]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    $reader alias make_tracks floorplan_grid::record_tracks
    $reader eval $text
    interp delete $reader
    return $tracks
}

proc floorplan_grid::fault {message} {
    variable faults
    lappend faults $message
    puts "floorplan grid: $message"
}

proc floorplan_grid::microns {dbu} {
    return [format %.3f [ord::dbu_to_microns $dbu]]
}

# coordinates in database units, each on the manufacturing grid
proc floorplan_grid::read_area {name text} {
    set tech [ord::get_db_tech]
    set units [$tech getDbUnitsPerMicron]
    set step [expr {[$tech hasManufacturingGrid] ? [$tech getManufacturingGrid] : 1}]
    if {[llength $text] != 4} {
        fault "$name \"$text\" does not hold four coordinates"
        return {}
    }
    set area {}
    foreach value $text {
        if {![string is double -strict $value]} {
            fault "$name \"$text\" holds $value, which is not a number"
            return {}
        }
        set dbu [expr {round($value * $units)}]
        if {abs($dbu - $value * $units) > 1e-6 || $dbu % $step != 0} {
            fault "$name coordinate $value um is off the manufacturing grid of [microns $step] um"
        }
        lappend area $dbu
    }
    return $area
}

proc floorplan_grid::check {die_text core_text site_name tracks_script top_layer} {
    variable faults
    set faults {}
    set tech [ord::get_db_tech]

    # inputs
    set die [read_area DIE_AREA $die_text]
    set core [read_area CORE_AREA $core_text]
    set site {}
    foreach lib [[ord::get_db] getLibs] {
        set found [$lib findSite $site_name]
        if {$found != "NULL"} {
            set site $found
            break
        }
    }
    if {$site == {}} {
        fault "site $site_name is in no LEF read"
    }
    set top [$tech findLayer $top_layer]
    if {$top == "NULL"} {
        fault "routing layer $top_layer is not in the technology LEF"
    }
    set tracks [read_tracks $tracks_script]
    if {$die == {} || $core == {} || $site == {} || $top == "NULL"} {
        return $faults
    }
    lassign $die die_x0 die_y0 die_x1 die_y1
    lassign $core core_x0 core_y0 core_x1 core_y1
    if {!($die_x0 <= $core_x0 && $core_x0 < $core_x1 && $core_x1 <= $die_x1 &&
          $die_y0 <= $core_y0 && $core_y0 < $core_y1 && $core_y1 <= $die_y1)} {
        fault "CORE_AREA \"$core_text\" is empty or not inside DIE_AREA \"$die_text\""
        return $faults
    }

    # row grid
    # Rows start at whole sites from the database origin, not from the die, and initialize_floorplan moves a
    # core origin that is not there up to the next site with only a warning (IFP-0028). A partial site or
    # row at the far side of the core is dropped without a word.
    set site_width [$site getWidth]
    set site_height [$site getHeight]
    if {$core_x0 % $site_width != 0} {
        fault "CORE_AREA origin x = [microns $core_x0] um is not a multiple of the $site_name width\
            [microns $site_width] um, so initialize_floorplan would snap it (IFP-0028)"
    }
    if {$core_y0 % $site_height != 0} {
        fault "CORE_AREA origin y = [microns $core_y0] um is not a multiple of the $site_name height\
            [microns $site_height] um, so initialize_floorplan would snap it (IFP-0028) and lose a row"
    }
    if {($core_x1 - $core_x0) % $site_width != 0} {
        fault "CORE_AREA width [microns [expr {$core_x1 - $core_x0}]] um is not a whole number of\
            $site_name sites ([microns $site_width] um)"
    }
    if {($core_y1 - $core_y0) % $site_height != 0} {
        fault "CORE_AREA height [microns [expr {$core_y1 - $core_y0}]] um is not a whole number of\
            rows ([microns $site_height] um)"
    }

    # track grid
    # Tracks are laid from the die origin and the cells are drawn to the same offsets, so every die and
    # core edge must be a whole number of track pitches from the die origin.

    # pitches up to the top routing layer
    set pitches {}
    foreach layer_name [dict keys $tracks] {
        set layer [$tech findLayer $layer_name]
        if {$layer == "NULL"} {
            fault "make_tracks names layer $layer_name, which is not in the technology LEF"
            continue
        }
        if {[$layer getRoutingLevel] > [$top getRoutingLevel]} {
            continue
        }
        foreach axis {x y} {
            if {![dict exists $tracks $layer_name -${axis}_pitch]} {
                fault "make_tracks gives $layer_name no -${axis}_pitch"
                continue
            }
            set pitch [ord::microns_to_dbu [dict get $tracks $layer_name -${axis}_pitch]]
            dict lappend pitches "$axis $pitch" $layer_name
        }
    }
    if {$pitches == {}} {
        fault "make_tracks lays no track up to $top_layer"
    }

    # every edge against every pitch
    dict for {key layers} $pitches {
        lassign $key axis pitch
        set grid "the $axis tracks of [join $layers {, }] (pitch [microns $pitch] um from the die origin)"
        if {$axis == "x"} {
            set edges [list "CORE_AREA origin x" $core_x0 "CORE_AREA far edge x" $core_x1 "DIE_AREA far edge x" $die_x1]
            set origin $die_x0
        } else {
            set edges [list "CORE_AREA origin y" $core_y0 "CORE_AREA far edge y" $core_y1 "DIE_AREA far edge y" $die_y1]
            set origin $die_y0
        }
        foreach {edge value} $edges {
            if {($value - $origin) % $pitch != 0} {
                fault "$edge = [microns $value] um is off $grid"
            }
        }
    }
    return $faults
}

proc check_floorplan_grid {} {
    set faults [floorplan_grid::check $::env(DIE_AREA) $::env(CORE_AREA) $::env(PLACE_SITE) \
        $::env(MAKE_TRACKS) $::env(MAX_ROUTING_LAYER)]
    if {$faults != {}} {
        error "floorplan grid: [llength $faults] fault(s) in DIE_AREA or CORE_AREA, stopped before the floorplan"
    }
    puts "floorplan grid: DIE_AREA and CORE_AREA are on the $::env(PLACE_SITE) rows and the tracks"
}
