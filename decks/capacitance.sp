* @title@
* Input charge over both edges, loaded by a second instance
.include "@header@"
.include "@netlist@"

@dut@
@load@
vvpwr vpwr 0 @vpwr@
vvgnd vgnd 0 @vgnd@
vvpb vpb 0 @vpb@
vvnb vnb 0 @vnb@
@side_inputs@
vin @input@ 0 pwl(0 0 @t1@ 0 @t1end@ @vpwr@ @t2@ @vpwr@ @t2end@ 0)

.options method=gear
.control
echo "jetrim point 0"
tran @step@ @tstop@ 0 @step@
meas tran charge_rise integ i(vin) from=0 to=@t2@
meas tran charge_fall integ i(vin) from=@t2@ to=@tend@
meas tran rise_end find v(@input@) at=@t2@
meas tran output_first find v(@output@) at=@t2@
meas tran output_second find v(@output@) at=@tend@
echo "point 0 charge_rise=$&charge_rise charge_fall=$&charge_fall output_first=$&output_first output_second=$&output_second" >> results.txt
quit
.endc
.end
