# WORST PATHS AT EACH CORNER
foreach {check delay} {setup max hold min} {
  sta::redirect_file_begin $::env(REPORTS_DIR)/6_${check}_slack.rpt
  report_units
  foreach corner $::env(CORNERS) {
    report_checks -path_delay $delay -corner $corner -group_path_count 1 \
      -format full_clock_expanded -digits 4
  }
  sta::redirect_file_end
}

# ANTENNAS OF THE FINAL DESIGN
check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.rpt
