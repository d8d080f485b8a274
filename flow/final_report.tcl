# =============================================================================
# final_report.tcl  slack of each corner and antennas, routed design
# =============================================================================
# The flow sources this at the end of its final report, after it has read
# the extracted parasitics, so each slack holds the routed wires, the SDC's
# derate and every check (setup and recovery, hold and removal).
set figures [open $::env(REPORTS_DIR)/6_figures.rpt w]

# worst slack of each corner
foreach corner $::env(CORNERS) {
    puts $figures [format "setup %-5s %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts $figures [format "hold  %-5s %.4f" $corner [sta::worst_slack -corner $corner -min]]
}

# antenna check of the routed nets
set antennas [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]
puts $figures "antenna nets $antennas"
close $figures
