* @title@
.include "@header@"
.include "@netlist@"

@dut@
vvpwr vpwr 0 @vpwr@
vvgnd vgnd 0 @vgnd@
vvpb vpb 0 @vpb@
vvnb vnb 0 @vnb@
vin a 0 dc 0
vout y 0 dc 0 ac 1

.control
* Keep every loop vector in the constant plot, made before any analysis
compose inputs values 0 @vdd@
let nlevel = @levels@
let omega = 2 * pi * @frequency@
let input = 0
let level = 0
let current = 0
let c_m = 0
let c_vgnd = 0
let c_vnb = 0
let c_vpwr = 0
let c_vpb = 0
let c_out = 0
let point = 0
let c_inject = 0
let j = 0
let k = 0

* Hold the input at each rail and step the output across the supply
while j lt 2
  let input = inputs[j]
  alter vin dc = $&input
  let k = 0
  while k lt nlevel
    echo "jetrim point $&point"
    let level = k * @step@
    alter vout dc = $&level
    op
    let current = -i(vout)
    destroy all

    * A holding source takes charge from its node, the output source gives it
    ac lin 1 @frequency@ @frequency@
    let c_m = real(imag(i(vin)) / omega)
    let c_vgnd = real(imag(i(vvgnd)) / omega)
    let c_vnb = real(imag(i(vvnb)) / omega)
    let c_vpwr = real(imag(i(vvpwr)) / omega)
    let c_vpb = real(imag(i(vvpb)) / omega)
    let c_out = real(-imag(i(vout)) / omega)
    echo "point $&point input=$&input level=$&level current=$&current c_m=$&c_m c_vgnd=$&c_vgnd c_vnb=$&c_vnb c_vpwr=$&c_vpwr c_vpb=$&c_vpb c_out=$&c_out" >> results.txt
    destroy all
    let point = point + 1
    let k = k + 1
  end
  let j = j + 1
end

* Hold the output at each rail and step the input across the supply. The
* output source takes the charge that the input's edge pushes into the output,
* which differs from what the output's swing draws from the input.
alter @vout[acmag] = 0
alter @vin[acmag] = 1
let point = 0
let j = 0
while j lt 2
  let level = inputs[j]
  alter vout dc = $&level
  let k = 0
  while k lt nlevel
    echo "jetrim point $&point"
    let input = k * @step@
    alter vin dc = $&input
    ac lin 1 @frequency@ @frequency@
    let c_inject = real(imag(i(vout)) / omega)
    echo "point $&point level=$&level input=$&input c_inject=$&c_inject" >> injection.txt
    destroy all
    let point = point + 1
    let k = k + 1
  end
  let j = j + 1
end
quit
.endc
.end
