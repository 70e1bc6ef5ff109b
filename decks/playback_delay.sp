* @title@
.include "@header@"
.include "@netlist@"
.include "@nmos_subcircuit@"
.include "@pmos_subcircuit@"

* Transistor inverter
@transistor@
cload_transistor y_transistor 0 1f

* Playback inverters: the fitted fingers and the capacitances measured for
* each output edge, y_fall for the falling output and y_rise for the rising
@playback@
cload_fall y_fall 0 1f
cload_rise y_rise 0 1f

vvpwr vpwr 0 @vpwr@
vvgnd vgnd 0 @vgnd@
vvpb vpb 0 @vpb@
vvnb vnb 0 @vnb@
vin a 0 pwl(0 0 1 0)

.options method=gear
.control
* Keep every loop vector in the constant plot, made before any analysis
compose spans values @spans@
compose loads values @loads@
compose steps values @steps@
compose halves values @halves@
let npoint = @points@
let input_points = vector(12)
let span = 0
let load = 0
let step = 0
let half = 0
let tries = 0
let settled = 0
let t1 = 0
let t1end = 0
let t2 = 0
let t2end = 0
let tstop = 0
let tend = 0
let k = 0
while k lt npoint
  echo "jetrim point $&k"
  let span = spans[k]
  let load = loads[k]
  let step = steps[k]
  let half = halves[k]
  let tries = 0
  let settled = 0

  * Extend the stop time until both outputs settle after both edges
  while tries le 3
    let t1 = @lead@
    let t1end = t1 + span
    let t2 = t1end + half
    let t2end = t2 + span
    let tstop = t2end + half
    let tend = tstop - step

    * Ramp the input up and down, rail to rail
    let input_points[0] = 0
    let input_points[1] = 0
    let input_points[2] = t1
    let input_points[3] = 0
    let input_points[4] = t1end
    let input_points[5] = @vdd@
    let input_points[6] = t2
    let input_points[7] = @vdd@
    let input_points[8] = t2end
    let input_points[9] = 0
    let input_points[10] = tstop
    let input_points[11] = 0
    alter @vin[pwl] = input_points
    alter cload_transistor = $&load
    alter cload_fall = $&load
    alter cload_rise = $&load
    tran $&step $&tstop 0 $&step
    meas tran transistor_low find v(y_transistor) at=$&t2
    meas tran transistor_high find v(y_transistor) at=$&tend
    meas tran playback_low find v(y_fall) at=$&t2
    meas tran playback_high find v(y_rise) at=$&tend
    meas tran other_low find v(y_rise) at=$&t2
    meas tran other_high find v(y_fall) at=$&tend
    let settled = (abs(transistor_low) lt @settle_band@) and (abs(transistor_high - @vdd@) lt @settle_band@) and (abs(playback_low) lt @settle_band@) and (abs(playback_high - @vdd@) lt @settle_band@) and (abs(other_low) lt @settle_band@) and (abs(other_high - @vdd@) lt @settle_band@)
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
    echo "point 0 index=$&k transistor_low=$&transistor_low transistor_high=$&transistor_high playback_low=$&playback_low playback_high=$&playback_high tries=$&tries" >> unsettled.txt
    quit
  end

  * Measure both inverters' delays and transitions on both edges
  meas tran transistor_fall trig v(a) val=@middle@ rise=1 targ v(y_transistor) val=@middle@ fall=1
  meas tran transistor_rise trig v(a) val=@middle@ fall=1 targ v(y_transistor) val=@middle@ rise=1
  meas tran playback_fall trig v(a) val=@middle@ rise=1 targ v(y_fall) val=@middle@ fall=1
  meas tran playback_rise trig v(a) val=@middle@ fall=1 targ v(y_rise) val=@middle@ rise=1
  meas tran transistor_fall_transition trig v(y_transistor) val=@upper@ fall=1 targ v(y_transistor) val=@lower@ fall=1
  meas tran transistor_rise_transition trig v(y_transistor) val=@lower@ rise=1 targ v(y_transistor) val=@upper@ rise=1
  meas tran playback_fall_transition trig v(y_fall) val=@upper@ fall=1 targ v(y_fall) val=@lower@ fall=1
  meas tran playback_rise_transition trig v(y_rise) val=@lower@ rise=1 targ v(y_rise) val=@upper@ rise=1
  echo "point $&k transistor_fall=$&transistor_fall transistor_rise=$&transistor_rise playback_fall=$&playback_fall playback_rise=$&playback_rise transistor_fall_transition=$&transistor_fall_transition transistor_rise_transition=$&transistor_rise_transition playback_fall_transition=$&playback_fall_transition playback_rise_transition=$&playback_rise_transition tries=$&tries" >> results.txt
  destroy all
  let k = k + 1
end
quit
.endc
.end
