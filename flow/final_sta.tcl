# Worst slacks of the routed logic at each corner, and the derates that OpenSTA holds after the SDC
# env: SIGLA_RESULTS (ORFS results folder), SIGLA_SDC, SIGLA_REPORT
set results $::env(SIGLA_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SIGLA_SDC)
set_propagated_clock [all_clocks]
# set_load in the SDC is seen only once the parasitics are read again
read_spef $results/6_final.spef

set report [open $::env(SIGLA_REPORT) w]

# constraint gaps, one report line for each line that check_setup prints
sta::redirect_string_begin
check_setup -verbose
foreach line [split [sta::redirect_string_end] "\n"] {
  if {[string trim $line] ne ""} { puts $report "check_setup: $line" }
}

# derates as OpenSTA holds them, from its own SDC writer
set held $::env(SIGLA_REPORT).sdc
write_sdc -no_timestamp $held
set file [open $held]
foreach line [split [read $file] "\n"] {
  if {[string match "set_timing_derate*" $line]} { puts $report "derate: $line" }
}
close $file

# worst slack a corner
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set slack [format %.4f [worst_slack -corner $corner -$side]]
    puts $report "worst $check slack $corner = $slack"
  }
}
puts $report "clocks = [llength [all_clocks]]"
puts $report "timed endpoints = [llength [sta::endpoints]]"
puts $report "end of report"
close $report

foreach corner {slow fast} {
  foreach side {max min} {
    report_checks -corner $corner -path_delay $side -group_path_count 3 -format full_clock_expanded \
      > $::env(SIGLA_REPORT).$corner.$side.paths
  }
}
