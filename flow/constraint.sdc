# Sigla logic: one clock, ports budgeted against neighbours on the same clock
source /opt/signoff/sdc.tcl

set clk_period 4.0
create_clock -name clk_ser -period $clk_period [get_ports clk_ser]
set_clock_uncertainty -setup 0.15 [get_clocks clk_ser]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ser]
set_clock_transition 0.10 [get_clocks clk_ser]
# The 125 MHz word clock is the enable word_start on clk_ser, so word paths are timed as clk_ser paths.

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# port groups
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set word_inputs [get_ports {tx_word[*]}]
set capture_inputs [get_ports {rx_data[*] rx_valid}]
set neighbour_outputs [get_ports {prdata[*] pready tx_ready}]
set serial_outputs [get_ports {ser_data[*]}]
set analog_outputs [get_ports {strobe_run dq_park rx_en vref_code[*] delay_code[*] hyst_code[*] leg_code[*] trained error}]

# drivers and loads
set_input_transition 0.20 [all_inputs -no_clocks]
set_input_transition 0.10 [get_ports clk_ser]
set_load 0.010 $neighbour_outputs
set_load 0.015 $serial_outputs
set_load 0.025 $analog_outputs

set outside [at_mean_arrival clk_ser]

# APB and tx_word come from registers of a neighbour placed beside the logic: its clock-to-output and
# a short route take a quarter of the period.
set_input_delay {*}$outside -max [expr {0.25 * $clk_period}] [concat $apb_inputs $word_inputs]
set_input_delay {*}$outside -min 0.10 [concat $apb_inputs $word_inputs]

# The memory core's capture registers sit across the byte, so their clock-to-output and up to
# 400 um of route take 30% of the period.
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $capture_inputs
set_input_delay {*}$outside -min 0.10 $capture_inputs

# The neighbour's registers capture prdata, pready and tx_ready after a short route and their setup.
set_output_delay {*}$outside -max [expr {0.25 * $clk_period}] $neighbour_outputs
set_output_delay {*}$outside -min 0.0 $neighbour_outputs

# An APB read drives paddr in the setup phase and holds it through the access phase, and prdata is
# sampled only at the end of the access phase, so the read mux from paddr has two cycles.
set_multicycle_path -setup 2 -from [get_ports {paddr[*]}] -to [get_ports {prdata[*]}]
set_multicycle_path -hold 1 -from [get_ports {paddr[*]}] -to [get_ports {prdata[*]}]

# The 8:4 stage passes d0 while clk250 is low, so a serial bit must settle before the falling edge,
# half a period after launch, with 0.4 ns left for the mux. Its d1 latch closes on the rising edge.
set_output_delay {*}$outside -max [expr {0.6 * $clk_period}] $serial_outputs
set_output_delay {*}$outside -min -0.10 $serial_outputs

# Codes and enables into the analog blocks settle within the cycle, with half of it for the route.
set_output_delay {*}$outside -max [expr {0.5 * $clk_period}] $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# rst_n asserts asynchronously, and its release is retimed by the two-stage reset synchroniser.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
