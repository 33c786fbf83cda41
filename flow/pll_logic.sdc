# pll_logic on the reference divided by 2, with the 240 MHz feedback clock
source /opt/signoff/sdc.tcl

# clocks
# The divided clock is defined at the buffer after the divider flop, because the tree builder
# stops on a generated clock at the flop's own output. The buffer is kept through the flow.
set reference_period [expr {1000.0 / 240.0}]
create_clock -name reference -period $reference_period [get_ports ref_i]
create_generated_clock -name clk -source [get_ports ref_i] -divide_by 2 [get_pins clock_buffer/X]
create_clock -name fb -period $reference_period [get_ports fb_i]
if {[info commands set_dont_touch] ne ""} {
  set_dont_touch [get_cells clock_buffer]
}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# ports
set host_inputs [get_ports {rst_ni addr_i[*] wdata_i[*] we_i}]
set analog_inputs [get_ports {wide_i vt_lo_i vt_hi_i}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $host_inputs
set_input_delay {*}$outside -min 0.1 $host_inputs
set_input_delay {*}$outside -max 0.0 $analog_inputs
set_input_delay {*}$outside -min 0.0 $analog_inputs
set data_outputs [get_ports {rdata_o[*] bias_en_o mode_o band_o[*] tail_o[*] pump_o[*] hold_o
  pfd_en_o force_up_o force_dn_o locked_o}]
set_output_delay {*}$outside -max 2.0 $data_outputs
set_output_delay {*}$outside -min 0.0 $data_outputs

# The comparator flags and the detector's wide flag have no clock and enter two-flop
# synchronisers, so they keep a bound of a quarter period and no hold check.
set_max_delay 2.0 -ignore_clock_latency -from $analog_inputs
set_false_path -hold -from $analog_inputs

# The Gray count and the watchdog cross from the feedback clock, and the beat crosses back,
# each into two flops. The bound keeps the Gray bits within one feedback period of each
# other. The watchdog also clears locked_o directly, so its path to the port is bounded alike,
# and the reset's release into the feedback counter falls under the same bound.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]
