* @title@
.include "@header@"
.include "@netlist@"

@dut@
@load@
vvpwr vpwr 0 @vpwr@
vvgnd vgnd 0 @vgnd@
vvpb vpb 0 @vpb@
vvnb vnb 0 @vnb@
@side_inputs@
vin @input@ 0 pwl(0 0 1 0)

.options method=gear
.control
echo "jetrim point 0"
let hold = @hold@
let tries = 0
let settled = 0

* Extend the hold until the output settles after both edges
while tries le 3
  let t2 = @t1end@ + hold
  let t2end = t2 + @ramp_fall@
  let tstop = t2end + hold
  let tend = tstop - @step@
  alter @vin[pwl] = [ 0 0 @t1@ 0 @t1end@ @vpwr@ $&t2 @vpwr@ $&t2end 0 ]
  tran @step@ $&tstop 0 @step@
  meas tran output_first find v(@output@) at=$&t2
  meas tran output_second find v(@output@) at=$&tend
  let settled = (abs(output_first - @first_rail@) lt @settle_band@) and (abs(output_second - @second_rail@) lt @settle_band@)
  if settled
    break
  end
  if tries eq 3
    break
  end
  let hold = hold * 2
  let tries = tries + 1
  destroy all
end

* Stop if the output never settled
if settled eq 0
  echo "point 0 index=0 first_end=$&output_first second_end=$&output_second tries=$&tries" >> unsettled.txt
  quit
end

* Measure the charge of each edge
meas tran charge_rise integ i(vin) from=0 to=$&t2
meas tran charge_fall integ i(vin) from=$&t2 to=$&tend
echo "point 0 charge_rise=$&charge_rise charge_fall=$&charge_fall output_first=$&output_first output_second=$&output_second tries=$&tries" >> results.txt
quit
.endc
.end
