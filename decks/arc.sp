* @title@
.include "@header@"
.include "@netlist@"

@dut@
vvpwr vpwr 0 @vpwr@
vvgnd vgnd 0 @vgnd@
vvpb vpb 0 @vpb@
vvnb vnb 0 @vnb@
@side_inputs@
vin @input@ 0 pwl(0 0 1 0)
cload @output@ 0 1f

.options method=gear
.control
compose rise_shapes values @rise_shapes@
compose rise_shape_of values @rise_shape_of@
compose rise_spans values @rise_spans@
compose rise_levels values @rise_levels@
compose fall_shapes values @fall_shapes@
compose fall_shape_of values @fall_shape_of@
compose fall_spans values @fall_spans@
compose fall_levels values @fall_levels@
compose loads values @loads@
compose steps values @steps@
compose halves values @halves@
let npoint = @points@
let rise_count = @rise_count@
let fall_count = @fall_count@
let input_points = vector(2 + 2 * rise_count + 2 * fall_count)
let k = 0
while k lt npoint
  echo "jetrim point $&k"
  let rise_base = rise_shape_of[k] * rise_count
  let fall_base = fall_shape_of[k] * fall_count
  let ramp_rise = rise_spans[k]
  let ramp_fall = fall_spans[k]
  let half = halves[k]
  let step = steps[k]
  let load = loads[k]
  let tries = 0
  let settled = 0

  * Extend the stop time until both edges settle
  while tries le 3
    let t1 = @lead@
    let t1end = t1 + ramp_rise
    let t2 = t1end + half
    let t2end = t2 + ramp_fall
    let tstop = t2end + half
    let tend = tstop - step

    * Lay the input's two edges out from their shapes
    let input_points[0] = 0
    let input_points[1] = 0
    let n = 0
    while n lt rise_count
      let input_points[2 + 2 * n] = t1 + rise_shapes[rise_base + n] * ramp_rise
      let input_points[3 + 2 * n] = rise_levels[n]
      let n = n + 1
    end
    let n = 0
    while n lt fall_count
      let input_points[2 + 2 * rise_count + 2 * n] = t2 + fall_shapes[fall_base + n] * ramp_fall
      let input_points[3 + 2 * rise_count + 2 * n] = fall_levels[n]
      let n = n + 1
    end
    alter @vin[pwl] = input_points
    alter cload = $&load
    tran $&step $&tstop 0 $&step
    meas tran first_end find v(@output@) at=$&t2
    meas tran second_end find v(@output@) at=$&tend
    let settled = (abs(first_end - @first_rail@) lt @settle_band@) and (abs(second_end - @second_rail@) lt @settle_band@)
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

  * Stop at a point that never settled
  if settled eq 0
    echo "point 0 index=$&k first_end=$&first_end second_end=$&second_end tries=$&tries" >> unsettled.txt
    quit
  end

  * Measure delay and slew of both edges
  meas tran delay_first trig v(@input@) val=@input_rise@ rise=1 targ v(@output@) val=@first_delay_level@ @first_edge@=1
  meas tran slew_first trig v(@output@) val=@first_slew_from@ @first_edge@=1 targ v(@output@) val=@first_slew_to@ @first_edge@=1
  meas tran delay_second trig v(@input@) val=@input_fall@ fall=1 targ v(@output@) val=@second_delay_level@ @second_edge@=1
  meas tran slew_second trig v(@output@) val=@second_slew_from@ @second_edge@=1 targ v(@output@) val=@second_slew_to@ @second_edge@=1
  echo "point $&k delay_first=$&delay_first slew_first=$&slew_first delay_second=$&delay_second slew_second=$&slew_second first_end=$&first_end second_end=$&second_end tries=$&tries" >> results.txt
  destroy all
  let k = k + 1
end
quit
.endc
.end
