# OpenSTA runner case: a Tcl error stops the script
error "library nokit has no cell nokit_inv_1"
