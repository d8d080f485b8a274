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

# clock-to-output of each output to the analog blocks at the slow corner
set analog_outputs [get_ports {reset_phase track_phase sample_phase strobe_enable trigger bits[*]}]
set paths $::env(REPORTS_DIR)/6_clock_to_output.rpt
report_checks -path_delay max -scenes slow -to $analog_outputs -group_path_count 100 \
    -endpoint_path_count 1 -format end -digits 4 > $paths
report_checks -path_delay max -scenes slow -from [get_cells trigger_rise*] \
    -to [get_ports trigger] -format full_clock_expanded -digits 4 >> $paths
foreach port {trigger bits[9] bits[0] track_phase} {
    report_checks -path_delay max -scenes slow -to [get_ports $port] \
        -format full_clock_expanded -digits 4 >> $paths
}
