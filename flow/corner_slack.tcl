# Worst slack of the routed sequencer at one corner, run by the flow's `make run`

set corner $::env(SLACK_CORNER)
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb

# One corner to a session, so that no figure mixes two Liberty corners
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "slack corner $corner"
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
