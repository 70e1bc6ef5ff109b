* @title@
.include "@header@"
.include "@netlist@"

* A ramp drives two clkinv_2 in turn, the second drives the stage, and the
* stage output carries the input of one more clkinv_2 and the load capacitor.
* That clkinv_2 drives another, because an unloaded one switches early and
* its Miller charge bends the tail of the stage output.
@first@
@second@
@stage@
@next@
@after@
cload stage_out 0 1f
vvpwr vpwr 0 @vpwr@
vvgnd vgnd 0 @vgnd@
vvpb vpb 0 @vpb@
vvnb vnb 0 @vnb@
vin in 0 pwl(0 0 1 0)

.options method=gear
.control
set wr_singlescale
compose loads values @loads@
compose fast values @fast@
compose slow values @slow@
let npoint = @points@
let stop_slew = @stop_slew@
let last_fast = 0
let last_slow = 0
let last_load = 0
let growth = 1
let done = 0
let step = 0
let hold = 0
let k = 0
while k lt npoint
  echo "jetrim point $&k"
  let load = loads[k]

  * Plan the step and hold from the expected slews, else from the point before grown by its load
  if fast[k] gt 0
    let step = fast[k] / @step_divisor@
    let hold = slow[k] * @hold_factor@
  else
    let growth = 2
    if last_load gt 0
      let growth = load / last_load
    end
    let step = last_fast / @step_divisor@
    let hold = last_slow * growth * @hold_factor@
  end
  let tries = 0
  let settled = 0

  * Extend the hold until the output settles after both edges
  while tries le 3
    let t1 = @lead@
    let t1end = t1 + @ramp@
    let t2 = t1end + hold
    let t2end = t2 + @ramp@
    let tstop = t2end + hold
    let tend = tstop - step
    alter @vin[pwl] = [ 0 0 $&t1 0 $&t1end @vpwr@ $&t2 @vpwr@ $&t2end 0 ]
    alter cload = $&load
    tran $&step $&tstop 0 $&step
    meas tran first_end find v(stage_out) at=$&t2
    meas tran second_end find v(stage_out) at=$&tend
    let settled = (abs(first_end - @vgnd@) lt @settle_band@) and (abs(second_end - @vpwr@) lt @settle_band@)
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

  * Stop at a point that never settled
  if settled eq 0
    echo "point 0 index=$&k first_end=$&first_end second_end=$&second_end tries=$&tries" >> unsettled.txt
    quit
  end

  * Measure both output edges and write the output
  meas tran fall_slew trig v(stage_out) val=@fall_from@ fall=1 targ v(stage_out) val=@fall_to@ fall=1
  meas tran rise_slew trig v(stage_out) val=@rise_from@ rise=1 targ v(stage_out) val=@rise_to@ rise=1
  meas tran fall_delay trig v(stage_in) val=@input_rise@ rise=1 targ v(stage_out) val=@output_fall@ fall=1
  meas tran rise_delay trig v(stage_in) val=@input_fall@ fall=1 targ v(stage_out) val=@output_rise@ rise=1
  wrdata point_{$&k}.txt v(stage_out)
  echo "point $&k load=$&load t2=$&t2 tstop=$&tstop step=$&step fall_slew=$&fall_slew rise_slew=$&rise_slew fall_delay=$&fall_delay rise_delay=$&rise_delay tries=$&tries" >> results.txt

  * Keep what plans the next point
  let last_load = load
  let last_fast = fall_slew
  let last_slow = rise_slew
  if rise_slew lt fall_slew
    let last_fast = rise_slew
    let last_slow = fall_slew
  end
  let done = (stop_slew gt 0) and (fall_slew gt stop_slew) and (rise_slew gt stop_slew)
  destroy all
  if done
    break
  end
  let k = k + 1
end
quit
.endc
.end
