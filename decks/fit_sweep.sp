* @title@
.include "@header@"

* Device with its gate set from its source
xforward d g s b @model@ w=@w@ l=@l@ ad=@area@ as=@area@ pd=@perimeter@ ps=@perimeter@
vsource s 0 @source@
vbulk b 0 @bulk@
vgs g s 0
vds d s 0

* The same device with its gate set from its drain
xreverse d2 g2 s2 b @model@ w=@w@ l=@l@ ad=@area@ as=@area@ pd=@perimeter@ ps=@perimeter@
vsource2 s2 0 @source@
vds2 d2 s2 0
egate g2 gd d2 0 1
vgd gd 0 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
* Keep every loop vector in the constant plot, made before any analysis
let level = 0
let magnitude = 0
let j = 0
let k = 0
let last = 0
let full = 0
let forward = 0
let stop = 0

* Sweep the gate at full drain bias
echo "jetrim point transfer"
alter vds dc = @vdd_signed@
dc vgs 0 @vdd_signed@ @step_signed@
let current = -@polarity@ * i(vds)
wrdata transfer.txt current

* Find the window's lower edge as a step of the gate sweep
let full = current[length(current) - 1]
let last = length(current) - 1
let j = floor(length(current) - mean(current ge @window_share@ * full) * length(current) + 0.5)

* Sweep the drain at every gate step from the window's lower edge to the supply
while j le last
  echo "jetrim point output $&k"
  let magnitude = j * @step@
  let level = @polarity@ * magnitude
  echo "level $&k $&magnitude" >> levels.txt
  alter vgs dc = $&level
  dc vds 0 @vdd_signed@ @step_signed@
  let current = -@polarity@ * i(vds)
  wrdata output.txt current
  destroy all
  let j = j + 1
  let k = k + 1
end

* Forward-bias the drain junction with the channel off
echo "jetrim point diode"
alter vgd dc = 0
dc vds2 0 @diode_stop_signed@ @reverse_step_signed@
let current = -@polarity@ * i(vds2)
wrdata diode.txt current

* Find where the junction conducts its share of the full current
let forward = mean(abs(current) lt @diode_share@ * full) * length(current) * @step@
echo "forward $&forward" >> levels.txt

* Sweep the channel in reverse up to that voltage
echo "jetrim point reverse"
let stop = -@polarity@ * forward
alter vgd dc = @vdd_signed@
dc vds2 0 $&stop @reverse_step_signed@
let current = -@polarity@ * i(vds2)
wrdata reverse.txt current
quit
.endc
.end
