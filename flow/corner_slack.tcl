# Worst setup and hold slack at each corner, for the flow bench
sta::redirect_file_begin $::env(REPORTS_DIR)/6_corner_slack.rpt
report_units
foreach corner $::env(CORNERS) {
  sta::report_line "corner $corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only
  sta::report_line "corner $corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only
}
sta::redirect_file_end
