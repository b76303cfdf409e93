define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(SDC_FILE)

# a load set after the parasitics is timed wrongly until they are read again
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

foreach corner {slow fast} {
  puts "corner $corner"
  report_checks -path_delay min_max -scenes $corner -format end -no_line_splits -digits 4
}

foreach corner {slow fast} {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded -digits 4
}

check_antennas
