# ANTENNA REPAIR AFTER DETAILED ROUTING
# The detailed router runs on the access points that the global routing step found, and a diode
# inserted now has none, so the route after a repair finds its own.
set repairs 0
while { [check_antennas] && $repairs < 5 } {
  repair_antennas
  detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt -output_maze $::env(RESULTS_DIR)/maze.log \
    -drc_report_iter_step 5 -verbose 1
  incr repairs
}
