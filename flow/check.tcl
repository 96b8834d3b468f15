# Fresh checks of the routed database

read_db $::env(SEQ_ODB)

# Run the router's rule checker again
drt::check_drc -output_file $::env(SEQ_DRC_REPORT)
puts "seq_flow: drc report written"

check_antennas -report_file $::env(SEQ_ANTENNA_REPORT)
puts "seq_flow: antenna check done"
