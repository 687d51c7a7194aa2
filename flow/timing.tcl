# post-route timing at one corner
foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_db $::env(ROUTE_ODB)

# extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF_FILE)

# read the constraints on the built tree
# A load set after extraction is timed wrongly until the parasitics are read again.
set ::clock_tree_built 1
source $::env(ENCODER_SDC)
read_spef $::env(SPEF_FILE)

# stop on unconstrained or unclocked paths, which would pass unseen
set checks [file rootname $::env(TIMING_REPORT)]_checks.txt
check_setup -verbose > $checks
if {[file size $checks] > 0} {
  error "check_setup found unconstrained timing: see $checks"
}

# report the worst setup and hold paths
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4 > $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4 >> $::env(TIMING_REPORT)
