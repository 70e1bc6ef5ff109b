# OpenSTA runner case: a figure line without its value
puts "jetrim rise_path"
