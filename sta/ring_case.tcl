# Opened ring case
#
# Times the opened ring, a chain of $stages inverting stages whose last
# stage drives one more stage, from port in to the last stage's output, and
# prints each figure as "jetrim NAME VALUE" with times in ns. The run sets
# library, netlist, design, output_pin, stages, iterations, tolerance_pct
# and first_transition_ns.

read_liberty $library
read_verilog $netlist
link_design $design
set_cmd_units -time ns

# Time the paths against a virtual clock
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [get_ports out]

# Iterate the input transition to the last stage's output transition
#
# In the closed ring the first input is the last stage's output, so each
# input edge takes the transition of the same edge there.
set last [get_pins stage${stages}/${output_pin}]
set rise_transition $first_transition_ns
set fall_transition $first_transition_ns
set converged 0
for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
    set_input_transition -rise $rise_transition [get_ports in]
    set_input_transition -fall $fall_transition [get_ports in]
    set rise_out [get_property $last slew_max_rise]
    set fall_out [get_property $last slew_max_fall]
    set rise_mismatch [expr {abs($rise_out - $rise_transition) / $rise_out * 100}]
    set fall_mismatch [expr {abs($fall_out - $fall_transition) / $fall_out * 100}]
    if {$rise_mismatch <= $tolerance_pct && $fall_mismatch <= $tolerance_pct} {
        set converged 1
        break
    }
    if {$iteration < $iterations} {
        set rise_transition $rise_out
        set fall_transition $fall_out
    }
}
puts "jetrim iterations [expr {min($iteration, $iterations)}]"
puts "jetrim converged $converged"
puts "jetrim rise_transition_ns $rise_transition"
puts "jetrim fall_transition_ns $fall_transition"
puts "jetrim rise_mismatch_pct $rise_mismatch"
puts "jetrim fall_mismatch_pct $fall_mismatch"

# Report the path of each start edge and the stage delays by output edge
if {$stages % 2} {
    set rising_end fall
    set falling_end rise
} else {
    set rising_end rise
    set falling_end fall
}
puts "jetrim rising_start_path_ns [get_property $last arrival_max_$rising_end]"
puts "jetrim falling_start_path_ns [get_property $last arrival_max_$falling_end]"
set before_rise 0
set before_fall 0
for {set stage 1} {$stage <= $stages} {incr stage} {
    set pin [get_pins stage${stage}/${output_pin}]
    set arrival_rise [get_property $pin arrival_max_rise]
    set arrival_fall [get_property $pin arrival_max_fall]
    puts "jetrim stage_${stage}_rise_ns [expr {$arrival_rise - $before_fall}]"
    puts "jetrim stage_${stage}_fall_ns [expr {$arrival_fall - $before_rise}]"
    set before_rise $arrival_rise
    set before_fall $arrival_fall
}
