# Routed therm-to-sel path at the slow corner
report_checks -path_delay max -corner slow \
  -from [get_ports {therm[*]}] -to [get_ports {sel[*]}] \
  -fields {slew cap} -digits 3 > $::env(REPORTS_DIR)/6_select_delay.rpt
