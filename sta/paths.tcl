# Paths bench timing
#
# Set by the caller: jetrim_liberty, jetrim_verilog, jetrim_module,
# jetrim_cells (the library cells the path needs), jetrim_stages (instance,
# input pin and output pin of each stage in order), jetrim_rise_slew and
# jetrim_fall_slew (the input transition of each edge), jetrim_loads (each
# output port with its fixed load), and jetrim_rise_end and jetrim_fall_end
# (the output edge each input edge makes). Times and loads are in the
# library's units.

# Read the library and check its cells
read_liberty $jetrim_liberty
foreach cell $jetrim_cells {
    if {[llength [get_lib_cells -quiet */$cell]] == 0} {
        error "$jetrim_liberty has no cell $cell"
    }
}

# Read the path
read_verilog $jetrim_verilog
link_design $jetrim_module

# Drive the input and load each output
set input [get_ports in]
set output [get_ports out]
set_input_transition -rise $jetrim_rise_slew $input
set_input_transition -fall $jetrim_fall_slew $input
foreach {port load} $jetrim_loads {
    set_load $load [get_ports $port]
}

# Report the path and each stage for both input edges
foreach edge {rise fall} {
    set end [set jetrim_${edge}_end]
    set ends [find_timing_paths -${edge}_from $input -${end}_to $output -unconstrained -path_delay max]
    if {[llength $ends] != 1} {
        error "[llength $ends] paths from a $edge at in to a $end at out, not one"
    }

    # Take each pin's arrival along the path
    set arrivals [dict create]
    foreach point [get_property [lindex $ends 0] points] {
        dict set arrivals [get_full_name [get_property $point pin]] [get_property $point arrival]
    }
    puts "jetrim ${edge}_path [expr {[dict get $arrivals out] - [dict get $arrivals in]}]"
    set number 0
    foreach {instance from to} $jetrim_stages {
        incr number
        puts "jetrim ${edge}_stage$number [expr {[dict get $arrivals $instance/$to] - [dict get $arrivals $instance/$from]}]"
    }
}

# Report each stage output's slew, rising and falling. The path has one
# input, so each pin has one slew of each direction.
set number 0
foreach {instance from to} $jetrim_stages {
    incr number
    set pin [get_pins $instance/$to]
    puts "jetrim node${number}_rising_slew [get_property $pin slew_max_rise]"
    puts "jetrim node${number}_falling_slew [get_property $pin slew_max_fall]"
}
