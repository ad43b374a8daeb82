# ==============================================================================
# sta.tcl   Sign-off timing of the routed porci_conv at one corner
# ==============================================================================

# One corner a session, so that no clock latency mixes corners
read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Constraints as read
# ------------------------------------------------------------------------------
check_setup -unconstrained_endpoints -no_clock -loops -generated_clocks -multiple_clock

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -min_pulse_width -verbose -digits 4

report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
