# Slack at one corner

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_CORNER FLOW_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "corner_slack: $name is not set"
    exit 1
  }
}
set corner $::env(FLOW_CORNER)

# Load the routed design with this corner's Liberty alone
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Check that every register is timed on CLK
set registers [llength [all_registers -edge_triggered]]
set clocked [llength [all_registers -edge_triggered -clock CLK]]
if { $registers == 0 || $clocked != $registers } {
  puts stderr "corner_slack: $corner: $clocked of $registers registers are clocked by CLK"
  exit 1
}

# Keep the paths for the record
set report $::env(FLOW_REPORT)
report_checks -path_delay max -format full_clock_expanded -digits 4 > $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# Print the worst slack of each kind
foreach {kind min_max} {setup max hold min} {
  set slack [sta::worst_slack_cmd $min_max]
  if { $slack > 1e20 } {
    puts stderr "corner_slack: $corner: no $kind check was timed"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.4f" $kind $corner [sta::time_sta_ui $slack]]
}
