# ------------------------------------------------------------------------------
# corner_timing.tcl  slack of the routed design at one corner
# ------------------------------------------------------------------------------
# Each corner is timed in a session of its own, because with both corners
# loaded the generated clock's latency mixes them.
foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_SLACK_REPORT FLOW_PATH_REPORT} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

# The flow extracts one SPEF with the platform's nominal rules, and it serves
# both corners.
read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)
read_spef    $::env(FLOW_SPEF)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# figures
report_worst_slack -max -digits 3 >  $::env(FLOW_SLACK_REPORT)
report_worst_slack -min -digits 3 >> $::env(FLOW_SLACK_REPORT)

# paths and checks to read by eye
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap input net fanout} -digits 3 > $::env(FLOW_PATH_REPORT)
report_checks -from [get_ports {OUTP OUTN}] -path_delay min_max -format full_clock_expanded \
  -digits 3 >> $::env(FLOW_PATH_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(FLOW_PATH_REPORT)
check_setup -verbose >> $::env(FLOW_PATH_REPORT)
