lirladder offset and gain drift, codes 32 and 1023 from -40 to 125 C
.include ../spice/lirladder.spice
.include stimulus.spice

.param gain=1
.csparam gain_used={gain}
.csparam vref_used={vref}

vdd vdd 0 {vdd}
vio vio 0 {vio}
vsource vsource 0 {vref}
rsource vsource vref 2
vindex index 0 0

xcode vio 0 index code d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 graysweep
xrange vio 0 range rangeinput select={gain-1}
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 range vout lirladder
cload vout 0 10p

.save v(code) v(vout)

.control
* Gray indices 63 and 682 are codes 32 and 1023. Temperature is the inner sweep, so the code changes once
dc temp -40 125 5 vindex 63 682 619
let points = length(v(vout))/2
let sweep = "temp-sweep"
let temperature = sweep[0,points-1]
let bottom = v(vout)[0,points-1]
let top = v(vout)[points,2*points-1]
let bottom_code = v(code)[0,points-1]
let top_code = v(code)[points,2*points-1]
let misplaced = vecmax(abs(bottom_code - 32)) + vecmax(abs(top_code - 1023))
let unpaired = vecmax(abs(sweep[points,2*points-1] - temperature))
if misplaced lt 0.01 and unpaired lt 0.01
  * offset is the line's value at code 0 and gain its slope against the ideal one, at each temperature
  let slope = (top - bottom)/991
  let offset = bottom - 32*slope
  let relative_gain = slope*1024/(gain_used*vref_used)
  let span = vecmax(temperature) - vecmin(temperature)
  let offset_drift_uv_per_c = 1e6*(vecmax(offset) - vecmin(offset))/span
  let gain_drift_ppm_per_c = 1e6*(vecmax(relative_gain) - vecmin(relative_gain))/span
  print offset_drift_uv_per_c gain_drift_ppm_per_c
else
  echo "the sweep does not hold codes 32 and 1023 at the same temperatures"
end
.endc
