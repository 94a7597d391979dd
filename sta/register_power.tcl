# report_power of the mapped register, per instance, with the libraries that LIBERTY lists
#   sta -no_init -exit sta/register_power.tcl   with LIBERTY and NETLIST in the environment
foreach variable {LIBERTY NETLIST} {
  if {![info exists ::env($variable)]} { puts stderr "register_power: $variable is not set"; exit 1 }
}
foreach library $::env(LIBERTY) { read_liberty $library }
read_verilog $::env(NETLIST)
link_design reg8_cg

# 1 GHz, inputs driven with a grid slew and outputs loaded with a grid load
create_clock -name clk -period 1000 [get_ports CLK]
# An ideal clock would have OpenSTA read the clock pins' power at 0 ps, below the grid.
set_propagated_clock [all_clocks]
set_input_transition 40 [all_inputs]
set_load 1.44 [all_outputs]

# activities in transitions a clock period, the enable on half of the time
set_power_activity -input_ports [get_ports D*] -activity 0.2 -duty 0.5
set_power_activity -input_ports [get_ports EN] -activity 0.1 -duty 0.5
set_power_activity -input_ports [get_ports RSTN] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {SE SI}] -activity 0 -duty 0

# one line an instance, in W, then the same for the design
set rows {}
foreach cell [get_cells *] {
  lappend rows "instance [get_full_name $cell] [get_name [get_lib_cells -of_objects $cell]] [sta::instance_power $cell [sta::cmd_scene]]"
}
puts [join [lsort $rows] \n]
puts "design [lrange [sta::design_power [sta::cmd_scene]] 0 3]"
puts "end"
