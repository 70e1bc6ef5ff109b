# Map a design onto a Liberty library
#
# Usage: yosys -c yosys/map.tcl -- LIBRARY DESIGN TOP NETLIST
# Maps the Verilog DESIGN with top module TOP onto the cells of LIBRARY with
# abc -liberty and writes the mapped netlist to NETLIST.

if {[llength $argv] != 4} {
    error "map.tcl takes LIBRARY DESIGN TOP NETLIST, not '$argv'"
}
lassign $argv library design top netlist

# Read the library's cells as black boxes
yosys read_liberty -lib $library

# Read and flatten the design
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys synth -flatten -top $top

# Map onto the library
yosys abc -liberty $library
yosys opt_clean -purge
yosys hierarchy -check -top $top

# Write the netlist
yosys write_verilog -noattr $netlist
