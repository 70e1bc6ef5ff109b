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
compose rise_times values @rise_times@
compose rise_levels values @rise_levels@
compose fall_times values @fall_times@
compose fall_levels values @fall_levels@
let rise_points = length(rise_times)
let fall_points = length(fall_times)
let wave = vector(2 * (1 + rise_points + fall_points))
let hold = @hold@
let tries = 0
let settled = 0

* Extend the hold until the output settles after both edges
while tries le 3
  let t2 = @t1@ + @rise_span@ + hold
  let tstop = t2 + @fall_span@ + hold
  let tend = tstop - @step@
  let rise_cross = @t1@ + @rise_cross@
  let fall_cross = t2 + @fall_cross@

  * Build the input from both edges
  let wave[0] = 0
  let wave[1] = 0
  let k = 0
  while k lt rise_points
    let wave[2 * k + 2] = @t1@ + rise_times[k]
    let wave[2 * k + 3] = rise_levels[k]
    let k = k + 1
  end
  let k = 0
  while k lt fall_points
    let wave[2 * (rise_points + k) + 2] = t2 + fall_times[k]
    let wave[2 * (rise_points + k) + 3] = fall_levels[k]
    let k = k + 1
  end
  alter @vin[pwl] = wave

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

* Measure each edge's charge to its delay threshold and over the whole edge
meas tran charge_rise_threshold integ i(vin) from=0 to=$&rise_cross
meas tran charge_rise integ i(vin) from=0 to=$&t2
meas tran charge_fall_threshold integ i(vin) from=$&t2 to=$&fall_cross
meas tran charge_fall integ i(vin) from=$&t2 to=$&tend
echo "point 0 charge_rise_threshold=$&charge_rise_threshold charge_rise=$&charge_rise charge_fall_threshold=$&charge_fall_threshold charge_fall=$&charge_fall output_first=$&output_first output_second=$&output_second tries=$&tries" >> results.txt
quit
.endc
.end
