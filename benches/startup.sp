lirladder bias start-up from a supply ramp, with the buffer as its load

.param ramp_us=1
.param design_ua=5
.csparam ramp_used={ramp_us*1e-6}
.csparam design_used={design_ua*1e-6}

vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

* mid-scale through the ladder's output resistance, one unit
vinput input 0 {vref/2}
xsource input inp 0 rppd w=5e-6 l=384.8e-6 m=1 b=0

* ammeters outside the cells, since an extracted bias renumbers its devices: vbias carries the bias current
* from the buffer's diode into the bias cell's sink, vcell the bias cell's own supply current
vcell vdd cellsupply 0
xbias cellsupply 0 sink bias
vbias ibias sink 0
xbuffer vdd 0 inp vout vout ibias buffer
xwire ibias 0 cparasitic C=10f
cload vout 0 10p

.save i(vbias) i(vcell)
.tran {ramp_us*1n} {ramp_us*1u + 200u} 0 {10n + ramp_us*0.1n}

* the cell's supply current holds both mirror branches, the start-up's pull-up chain and, twice over through
* the mirror, any current that the start-up still injects; the bias current alone is held to its design value
.control
run
let bias_current = i(vbias)
let last = length(time) - 1
let final = bias_current[last]
let bias_ua = 1e6*final
let cell_ua = 1e6*i(vcell)[last]
let outside = abs(bias_current - final) gt 0.05*final
let settled_after = vecmax(outside*time) - 0.9*ramp_used
let settle_us = 0
if settled_after gt 0
  let settle_us = 1e6*settled_after
end
print bias_ua cell_ua
if final ge 0.5*design_used
  print settle_us
else
  echo "the bias current ends below half its design value, so the bias did not start"
end
.endc
