* @title@
.include "@header@"
.include "@netlist@"

* Driver stage, then the timed path, its side loads and its fixed loads
@instances@
@loads@

vvpwr vpwr 0 @vpwr@
vvgnd vgnd 0 @vgnd@
vvpb vpb 0 @vpb@
vvnb vnb 0 @vnb@
vhigh high 0 @vpwr@
vin in 0 pwl(0 @vpwr@ 1 @vpwr@)

.options method=gear
.control
let half = @half@
let tries = 0
let settled = 0

* Extend the window until every node settles after both edges
while tries le 3
  let t1 = @lead@
  let t1end = t1 + @ramp@
  let t2 = t1end + half
  let t2end = t2 + @ramp@
  let tstop = t2end + half
  let tend = tstop - @step@
  alter @vin[pwl] = [ 0 @vpwr@ $&t1 @vpwr@ $&t1end 0 $&t2 0 $&t2end @vpwr@ ]
  tran @step@ $&tstop 0 @step@
@node_ends@
  let settled = 1
@settle_checks@
  if settled
    break
  end
  if tries eq 3
    break
  end
  let half = half * 2
  let tries = tries + 1
  destroy all
end

* Stop on a path that never settled
if settled eq 0
  echo "point 0 tries=$&tries @end_values@" >> unsettled.txt
  quit
end

* Measure each stage, the path and each node's slew on both edges
@measures@
echo "point 0 tries=$&tries half=$&half @end_values@ @measured_values@" >> results.txt
quit
.endc
.end
