# What OpenSTA times on a small register of the edge flip-flops, with one library. Input and output
# delays are 0 against a 1000 ps clock. Prints every endpoint with its check and slack, then a count
# of endpoints and of the setup, hold and pulse-width checks found.
#   sta -no_init -exit sta/register_paths.tcl   with LIBERTY and VERILOG in the environment
foreach variable {LIBERTY VERILOG} {
  if {![info exists ::env($variable)]} { puts stderr "register_paths: $variable is not set"; exit 1 }
}
read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design register_edge
create_clock -name clk -period 1000 [get_ports CLK]
set_input_delay 0 -clock clk [get_ports D]
set_output_delay 0 -clock clk [get_ports {Q0 Q1 Q2}]
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]

foreach kind {max min} {
  puts "== $kind paths, one a endpoint"
  report_checks -path_delay $kind -group_path_count 100 -endpoint_path_count 1 -format end
}
puts "== pulse widths"
report_check_types -min_pulse_width -verbose
