# worst slack and power of the routed block at each corner, run through the
# flow's own 'make run' so that it sees the flow's variables

set results $::env(RESULTS_DIR)
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $results/6_final.spef
}

foreach corner $::env(CORNERS) {
  puts "corner $corner"
  puts "setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
  puts "power"
  report_power -scene $corner -digits 4
}
