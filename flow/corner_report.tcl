# worst path of each clock group at each corner, on the extracted parasitics
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    report_checks -path_delay $path_delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -fields {slew capacitance fanout} -digits 4 \
      > $::env(REPORTS_DIR)/6_final_${check}_${corner}.rpt
  }
}

# end here, ahead of the stock report's pictures, which take a GUI session per top
exit
