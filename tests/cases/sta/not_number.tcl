# OpenSTA runner case: a figure whose value is no number
puts "jetrim rise_path 0.1x"
