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
vin @input@ 0 dc 0 ac 1 pwl(0 0 @t1@ 0 @t1end@ @vpwr@ @t2@ @vpwr@ @t2end@ 0 @tstop@ 0)

.control
compose levels values @levels@
let npoint = length(levels)
let k = 0
while k lt npoint
  echo "jetrim point $&k"
  let level = levels[k]
  alter vin dc = $&level
  ac lin 1 @frequency@ @frequency@
  let capacitance = imag(i(vin)) / (-2 * pi * @frequency@)
  let capacitance_real = real(capacitance)
  echo "point $&k level=$&level capacitance=$&capacitance_real" >> results.txt
  destroy all
  let k = k + 1
end

* Ramp slowly up and down, and measure each edge's charge to its delay threshold and whole
echo "jetrim point ramp"
tran @step@ @tstop@ 0 @step@
meas tran charge_rise integ i(vin) from=0 to=@rise_cross@
meas tran charge_whole_rise integ i(vin) from=0 to=@t2@
meas tran charge_fall integ i(vin) from=@t2@ to=@fall_cross@
meas tran charge_whole_fall integ i(vin) from=@t2@ to=@tend@
echo "point 0 charge_rise=$&charge_rise charge_fall=$&charge_fall charge_whole_rise=$&charge_whole_rise charge_whole_fall=$&charge_whole_fall" >> ramp.txt
quit
.endc
.end
