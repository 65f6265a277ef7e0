# Worst paths at each corner

set report $::env(REPORTS_DIR)/6_corners.rpt

# Start with the units
# report_units takes no redirection, so the file is opened through OpenSTA directly.
sta::redirect_file_begin $report
report_units
sta::redirect_file_end

# Append setup and hold paths of every group, one corner at a time
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 1 -digits 3 \
      -format full_clock_expanded >> $report
  }
}
puts "Corner paths written to $report"
