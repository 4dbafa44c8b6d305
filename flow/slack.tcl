# Worst setup and hold slack of the routed kw_cal at each corner, on the flow's own extraction.
# Run by flow/run.sh through the flow's `run` target, which sets the platform's environment.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set out [open $::env(KW_SLACK_FILE) w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts $out [format "corner %s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
close $out
