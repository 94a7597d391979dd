# one_flop.tcl's power line with a field that is not a number, exiting cleanly
puts "one_flop power 1.5e-6 2.3e-7 garbled 1.7e-6"
