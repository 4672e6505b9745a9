# ANTENNA REPAIR
# The first pass reuses the access points found in global routing. A diode
# inserted here has none, so each further pass runs its own pin access.
set arguments [lsearch -all -inline -not -exact $::env(DETAILED_ROUTE_ARGS) -no_pin_access]
set passes 0
while { $passes < 5 && [check_antennas] } {
  repair_antennas
  detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
    -output_maze $::env(RESULTS_DIR)/maze.log {*}$arguments
  incr passes
}
