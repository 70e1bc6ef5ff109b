* @title@
.include "@header@"
.include "@netlist@"
@driver_include@

vvpwr vpwr 0 @vpwr@
vvgnd vgnd 0 @vgnd@
vvpb vpb 0 @vpb@
vvnb vnb 0 @vnb@
vhigh high 0 @vpwr@
vlow low 0 0
vramp ramp 0 pwl(0 0 1 0)

* Three chains per input, each a ramp into two clkinv_2 whose edge drives a
* clkinv_2 stage, which drives the real pin or a written capacitor
@chains@

.options method=gear
.control
echo "jetrim point 0"
let hold = @hold@
let tries = 0
let settled = 0

* Extend the hold until every stage and cell output settles after both edges
while tries le 3
  let t2 = @t1end@ + hold
  let t2end = t2 + @ramp@
  let tstop = t2end + hold
  let tend = tstop - @step@
  alter @vramp[pwl] = [ 0 0 @t1@ 0 @t1end@ @vpwr@ $&t2 @vpwr@ $&t2end 0 ]
  tran @step@ $&tstop 0 @step@
@settle_measures@
  let settled = @settled@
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

* Stop if an output never settled
if settled eq 0
  echo "point 0 @unsettled@ tries=$&tries" >> unsettled.txt
  quit
end

* Measure each stage's delay from its input's threshold to its output's
@delay_measures@
echo "point 0 @results@ tries=$&tries" >> results.txt
quit
.endc
.end
