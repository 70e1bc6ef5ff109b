* @title@
.include "@header@"
.include "@netlist@"

@stages@
vvpwr vpwr 0 @vpwr@
vvgnd vgnd 0 @vgnd@
vvpb vpb 0 @vpb@
vvnb vnb 0 @vnb@
.ic @initial@

.options method=gear
.control
echo "jetrim point 0"
tran @step@ @stop@ 0 @step@

* Write every node on one time column
set wr_singlescale
set wr_vecnames
wrdata nodes.txt @nodes@
quit
.endc
.end
