foreach name {SEQFLOW_LIB SEQFLOW_RESULTS SEQFLOW_SDC SEQFLOW_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}
set results $::env(SEQFLOW_RESULTS)
set report $::env(SEQFLOW_REPORT)

# ONE CORNER
foreach library $::env(SEQFLOW_LIB) {
  read_liberty $library
}
read_db $results/6_final.odb
read_sdc $::env(SEQFLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# WORST PATH OF EACH GROUP
# Setup and recovery, then hold and removal. The derate comes from the SDC.
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3 >> $report
