# report_power of one DFFHQNx1 checked against our tables in test_register_power
#   LIBERTY=<one .lib> sta -no_init -no_splash -exit tests/cases/register/one_flop.tcl
if {![info exists ::env(LIBERTY)]} { puts stderr "one_flop: LIBERTY is not set"; exit 1 }
read_liberty $::env(LIBERTY)
read_verilog [file join [file dirname [info script]] one_flop.v]
link_design one_flop

# A propagated clock makes CLK's power use the pin slew set below. An ideal clock would use
# the clock's own transition instead (0 ps unless set_clock_transition is given).
create_clock -name clk -period 1000 [get_ports CLK]
set_propagated_clock [get_clocks clk]

# off-grid slews and load, rise and fall in different slew intervals
set_input_transition -rise 52 [get_ports {CLK D}]
set_input_transition -fall 230 [get_ports {CLK D}]
set_load 3.1 [get_ports QN]
set_power_activity -input_ports [get_ports D] -activity 0.3 -duty 0.3

# internal switching leakage total, in W
puts "one_flop power [sta::instance_power [get_cells flop] [sta::cmd_scene]]"

# what the power calculation used
foreach pin {CLK D QN} {
  puts "one_flop activity $pin [get_property [get_pins flop/$pin] activity]"
}
foreach pin {CLK D} {
  set object [get_pins flop/$pin]
  puts "one_flop slew $pin [get_property $object slew_max_rise] [get_property $object slew_max_fall]"
}
