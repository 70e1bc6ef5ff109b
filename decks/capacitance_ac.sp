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
vin @input@ 0 dc 0 ac 1 pwl(0 0 @t1@ 0 @t1end@ @vpwr@ @tstop@ @vpwr@)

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
echo "jetrim point ramp"
tran @step@ @tstop@ 0 @step@
meas tran charge_ramp integ i(vin) from=0 to=@tend@
echo "point 0 charge_ramp=$&charge_ramp" >> ramp.txt
quit
.endc
.end
