# ==================================================================================================
# corner_reports.tcl  Worst setup and hold path at each corner
# ==================================================================================================
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_checks -corner $corner -path_delay $delay -format full -digits 4 \
      > $::env(REPORTS_DIR)/6_${check}_${corner}.rpt
  }
}
