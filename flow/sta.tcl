# Routed timing at one corner

read_liberty $::env(SEQ_LIBERTY)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# Check the constraints and the parasitics
if {[check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -loops]} {
    puts "seq_flow: constraints complete"
} else {
    puts "seq_flow: constraints incomplete"
}
report_parasitic_annotation -report_unannotated

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
