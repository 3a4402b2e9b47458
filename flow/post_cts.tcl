# Timing repair after the tree: the SDC is read again so that port budgets count from the built tree.
set ::clock_tree_built 1
read_sdc $::env(SIGLA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  save_progress 4_1_error
  error "Detailed placement failed after timing repair: $message"
}
check_placement -verbose
