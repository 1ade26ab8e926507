# Capacitance and slew limits of the routed block at one corner, from OpenSTA in OpenROAD

set results $::env(RESULTS_DIR)
set corner $::env(CORNER)
set libraries $::env(CORNER_LIB_FILES)
set report $results/limits_$corner.rpt

proc fail {message} {
    puts "limits $::corner: $message"
    exit 1
}

# views
foreach path [list $results/6_final.odb $results/6_final.spef {*}$libraries] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {[llength $libraries] == 0} {
    fail "no Liberty file for the corner"
}
read_db $results/6_final.odb
foreach library $libraries {
    read_liberty $library
}
read_spef $results/6_final.spef

# An instance without a Liberty cell has no limit, so its pins would pass unchecked.
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set signals 0
    foreach term [$master getMTerms] {
        if {[$term getSigType] ni {POWER GROUND}} {
            incr signals
        }
    }
    if {$signals > 0 && [get_lib_cells -quiet [$master getName]] eq ""} {
        fail "[$inst getName] ([$master getName]) has signal pins and no Liberty cell at this corner"
    }
}

# ports
set_cmd_units -capacitance pF
lassign $::env(INPUT_DRIVER_CELL_AND_PIN) driver driver_pin
set_driving_cell -lib_cell $driver -pin $driver_pin [all_inputs]
set_load $::env(OUTPUT_LOAD_PF) [all_outputs]

# every driver pin, worst slack first
with_output_to_variable checks {
    report_check_types -max_capacitance -max_slew -max_count 100000 -digits 4
}

# the report read back, line by line
set rows {}
set check ""
foreach line [split $checks "\n"] {
    set text [string trim $line]
    if {[regexp {^max (capacitance|slew)$} $text -> check]} {
        continue
    }
    if {$text eq "" || [regexp {^-+$} $text] || [regexp {^Pin\s+Limit\s+(Cap|Slew)\s+Slack$} $text]} {
        continue
    }
    if {![regexp {^(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+\((MET|VIOLATED)\)$} $text \
            -> pin limit value slack status]} {
        fail "cannot read the line '$text' of OpenSTA's report"
    }
    if {$check eq ""} {
        fail "OpenSTA's report gives '$text' under no check"
    }
    lappend rows [list $check $pin $limit $value $slack $status]
}
if {[llength $rows] == 0} {
    fail "OpenSTA's report holds no driver pin"
}

# nets of the driver pins
set units {capacitance pF slew ns}
set table [format "%-12s %-20s %-20s %8s %8s %8s  %s" Check Net Driver Value Limit Slack Status]
set violations {}
foreach row $rows {
    lassign $row check pin limit value slack status
    set port [get_ports -quiet $pin]
    if {$port ne ""} {
        set net [get_full_name $port]
    } else {
        set net [get_full_name [get_nets -of_objects [get_pins $pin]]]
    }
    append table "\n" [format "%-12s %-20s %-20s %8s %8s %8s  %s" $check $net $pin $value $limit $slack $status]
    if {$status eq "VIOLATED"} {
        set unit [dict get $units $check]
        lappend violations "max $check of $net, driven by $pin: $value $unit against $limit $unit, slack $slack $unit"
    }
}
set counted [expr {[sta::max_capacitance_violation_count] + [sta::max_slew_violation_count]}]
if {$counted != [llength $violations]} {
    fail "OpenSTA counts $counted violations, and its report shows [llength $violations]"
}

set header [list "Limits of $::env(DESIGN_NAME) at corner $corner, values in pF and ns" \
    "Liberty: $libraries" "Parasitics: $results/6_final.spef" \
    "Inputs driven by $driver $driver_pin, outputs loaded with $::env(OUTPUT_LOAD_PF) pF"]
set output [open $report w]
puts $output [join [list {*}$header "" $table "" $checks] "\n"]
close $output
puts [join [list {*}$header "" $table] "\n"]

if {[llength $violations] > 0} {
    foreach violation $violations {
        puts "limits $corner: $violation"
    }
    fail "[llength $violations] violation(s), see $report"
}
puts "limits $corner: [llength $rows] driver pins, no violation"
