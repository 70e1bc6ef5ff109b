# Prove a mapped netlist equal to its RTL
#
# Usage: yosys -c yosys/prove.tcl -- LIBRARY DESIGN TOP NETLIST CELLS MODELS
# Checks that NETLIST holds the module TOP and instances of LIBRARY's cells
# only, writes its cell counts to CELLS as JSON, then proves it equal to TOP
# in the Verilog DESIGN. Each cell's logic is read from MODELS: a Liberty file
# gives the functions that it states, a Verilog file the modules it holds.

if {[llength $argv] != 6} {
    error "prove.tcl takes LIBRARY DESIGN TOP NETLIST CELLS MODELS, not '$argv'"
}
lassign $argv library design top netlist cells models

# Read the cells' logic
if {[string match *.lib $models]} {
    yosys read_liberty $models
} else {
    yosys read_verilog $models
}
yosys setattr -mod -set jetrim_library_cell 1 *

# Read the netlist
yosys read_verilog $netlist
yosys log "Checking that the netlist holds $top and library cells only"
yosys select -assert-mod-count 1 * A:jetrim_library_cell %d
yosys select -assert-none "$top/t:\$*"
yosys select -assert-any "$top/t:*"
yosys hierarchy -check -top $top
yosys tee -q -o $cells stat -json -liberty $library $top

# Flatten the cells' logic into the netlist
yosys flatten $top
yosys rename $top gate
yosys design -stash gate

# Read the RTL
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys flatten $top
yosys rename $top gold
yosys design -stash gold

# Prove that no input vector tells them apart
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten -make_outputs gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove trigger 0 -show-ports miter
