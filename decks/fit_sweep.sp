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
let first = 0
let threshold = 0
let below = 0
let low = 0
let high = 0
let knee = 0
let start = 0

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
let first = j

* Find the constant-current threshold, interpolated in log current, or
* take zero for a device that conducts the target current at V_GS = 0
let below = floor(mean(current lt @threshold_current@) * length(current) + 0.5)
if below gt 0
  if below lt length(current)
    let low = current[below - 1]
    let high = current[below]
    let threshold = below * @step@
    if low gt 0
      let threshold = (below - 1 + ln(@threshold_current@ / low) / ln(high / low)) * @step@
    end
  end
end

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

* Sweep the drain from the data's knee in half steps at every half gate step
* of the window. The knee is rounded up to 0.1 mV, because echo and alter
* carry six digits and a start below the knee would not be in saturation.
let j = 2 * first
let k = 0
while j le 2 * last
  echo "jetrim point knee $&k"
  let magnitude = j * @half_step@
  let knee = magnitude - threshold
  if knee lt @knee_floor@
    let knee = @knee_floor@
  end
  let knee = ceil(knee / @knee_resolution@ - 0.00001) * @knee_resolution@
  if knee gt @vdd@
    let knee = @vdd@
  end
  echo "knee $&k $&magnitude $&knee" >> levels.txt
  let level = @polarity@ * magnitude
  let start = @polarity@ * knee
  alter vgs dc = $&level
  dc vds $&start @vdd_signed@ @half_step_signed@
  let current = -@polarity@ * i(vds)
  wrdata knee.txt current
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
