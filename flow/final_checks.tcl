# worst slack of each corner and antennas of the final database, in the flow's own session

set report [file join $::env(REPORTS_DIR) 6_final_checks.rpt]
set handle [open $report w]

foreach name [sta::scenes] {
    set scene [sta::find_scene $name]
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $min_max]
        puts $handle [format "slack %s %s %.4f" $name $check [expr {$slack * 1e9}]]
    }
}

set antenna_nets [check_antennas -report_file [file join $::env(REPORTS_DIR) 6_final_antennas.log]]
puts $handle "antenna_nets $antenna_nets"
close $handle
