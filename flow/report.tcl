# worst slack at each corner, antenna and unrouted nets of the routed block
set results $::env(RESULTS_DIR)

read_db $results/6_final.odb
define_corners {*}$::env(CORNERS) typ
foreach corner [list {*}$::env(CORNERS) typ] {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(FLOW_REPORT) w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $delay]
        puts $report "slack $check $corner [format %.4f [sta::time_sta_ui $slack]]"
    }
}

# leakage of every routed cell, the controller's share of the supply with EN low
foreach corner {typ slow} {
    set leakage [lindex [sta::design_power [sta::find_scene $corner]] 2]
    puts $report "leakage_nw $corner [format %.3f [expr {$leakage * 1e9}]]"
}

set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]
puts $report "antenna_nets $antenna_nets"

# a signal net with two or more pins and no wire is unrouted
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts $report "unrouted_nets $unrouted"

set cells 0
set area 0.0
set block [ord::get_db_block]
set units [[$block getDb] getDbuPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts $report "cells $cells"
puts $report "cell_area_um2 [format %.1f $area]"
close $report
