# OpenSTA runner case: the script exits with status 3
puts "jetrim before_exit 1"
exit 3
