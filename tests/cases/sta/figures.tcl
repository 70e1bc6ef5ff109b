# OpenSTA runner case: figures from the wrapper's variables
puts "jetrim doubled [expr {2 * $jetrim_value}]"
puts "jetrim label_length [string length $jetrim_label]"
