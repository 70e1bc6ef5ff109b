# OpenSTA runner case: one figure printed twice
puts "jetrim rise_path 0.1"
puts "jetrim rise_path 0.2"
