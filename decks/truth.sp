* @title@
.include "@header@"
.include "@netlist@"

@dut@
vvpwr vpwr 0 @vpwr@
vvgnd vgnd 0 @vgnd@
vvpb vpb 0 @vpb@
vvnb vnb 0 @vnb@
@input_sources@

.control
@input_vectors@
let npoint = @vectors@
let k = 0
while k lt npoint
  echo "jetrim point $&k"
@alter_inputs@
  op
  echo "point $&k @output_values@" >> results.txt
  destroy all
  let k = k + 1
end
quit
.endc
.end
