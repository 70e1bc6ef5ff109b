# OpenSTA runner case: a netlist cell no library holds makes OpenSTA warn
read_verilog [file join [file dirname [info script]] unknown_cell.v]
link_design top
puts "jetrim after_link 1"
