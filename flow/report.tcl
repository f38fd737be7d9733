# ============================================================================
# report.tcl  slack and hand-over delay of the routed block
# ============================================================================
# Environment: RESULTS (the flow's results folder), LIBERTY (one corner's
# view), SDC (the committed constraints), REPORT (detailed paths file).
source [file join [file dirname [info script]] timer.tcl]

# routed design, one corner
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef

# A figure must be a finite number: an unconstrained design gives 1e30.
proc figure { name value } {
  if { ![string is double -strict $value] || abs($value) > 1e3 } {
    error "$name has no finite value: $value"
  }
  puts [format "%s = %.4f" $name $value]
}

# slack
figure setup_slack_ns [sta::worst_slack -max]
figure hold_slack_ns [sta::worst_slack -min]

# hand-over: longest path from PK or ZC to the driver and detector enables
set handover [find_timing_paths -from [get_ports {pk zc}] \
  -to [get_ports {pon non pken zcen}] -path_delay max]
if { [llength $handover] == 0 } {
  error "no path from pk or zc to the phase outputs"
}
figure handover_delay_ns [sta::time_sta_ui [[lindex $handover 0] data_arrival_time]]

# antenna rule on the routed nets
puts "antenna_violations = [check_antennas]"

# paths for the record
report_parasitic_annotation -report_unannotated > $::env(REPORT)
report_checks -path_delay max -group_path_count 3 -digits 3 >> $::env(REPORT)
report_checks -path_delay min -group_path_count 3 -digits 3 >> $::env(REPORT)
report_checks -from [get_ports {pk zc}] -to [get_ports {pon non pken zcen}] \
  -group_path_count 4 -endpoint_path_count 1 -digits 3 >> $::env(REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(REPORT)
