lirladder full-scale step, code 32 to 1023 and back
.include ../spice/lirladder.spice
.include stimulus.spice

.param gain=1
.csparam gain_used={gain}
.csparam vref_used={vref}

* edges at 5 us (up) and 10 us (down)
.param dwell=5u edge=2n
.param c0=32 c1=1023 c2=32 c3=32 c4=32 c5=32 c6=32 c7=32 c8=32 c9=32 c10=32 c11=32
.param r0={gain-1} r1={gain-1} r2={gain-1} r3={gain-1} r4={gain-1} r5={gain-1}
.param r6={gain-1} r7={gain-1} r8={gain-1} r9={gain-1} r10={gain-1} r11={gain-1}

vdd vdd 0 {vdd}
vio vio 0 {vio}
vsource vsource 0 {vref}
rsource vsource vref 2

xcode vio 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 range sequence
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 range vout lirladder
cload vout 0 10p

.save v(vout) i(vsource) v(vref)
.save v(xdut.xcore.xladder.d9_t) v(xdut.xcore.xladder.d9_b) v(xdut.xcore.xladder.s9)

.control
tran 2n 15u 0 2n
meas tran final_up find v(vout) at=9.98e-6
meas tran final_down find v(vout) at=14.98e-6
let lsb = gain_used*vref_used/1024
let outside_up = (time gt 5e-6) * (time lt 10e-6) * (abs(v(vout) - final_up) gt lsb)
let outside_down = (time gt 10e-6) * (abs(v(vout) - final_down) gt lsb)
let settle_up = vecmax(outside_up*time) - 5e-6
let settle_down = vecmax(outside_down*time) - 10e-6
let settle_us = 1e6*settle_up
if settle_down gt settle_up
  let settle_us = 1e6*settle_down
end
let iref_peak_ma = 1e3*vecmax(abs(i(vsource)))
print settle_us iref_peak_ma

* break-before-make of bit 9
* a switch conducts while its gate is more than 0.3 V above the lower of its two terminals. The ground
* switch passes 1 uA at 0.31 V at ff, 125 C, the lowest of the kit's corners, so no real conduction is missed
let switch_node = v(xdut.xcore.xladder.s9)
let reference_gate = v(xdut.xcore.xladder.d9_t) - v(vref) + (v(vref) - switch_node)*(switch_node lt v(vref))
let ground_gate = v(xdut.xcore.xladder.d9_b) - switch_node*(switch_node lt 0)
meas tran bbm_rise trig ground_gate val=0.3 fall=last td=5e-6 targ reference_gate val=0.3 rise=1 td=5e-6
meas tran bbm_fall trig reference_gate val=0.3 fall=last td=10e-6 targ ground_gate val=0.3 rise=1 td=10e-6
let bbm_rise_ns = 1e9*bbm_rise
let bbm_fall_ns = 1e9*bbm_fall
let bbm_margin_ns = bbm_rise_ns
if bbm_fall_ns lt bbm_rise_ns
  let bbm_margin_ns = bbm_fall_ns
end
print bbm_rise_ns bbm_fall_ns bbm_margin_ns

* waveform for the datasheet's step plot
set wr_vecnames
set wr_singlescale
wrdata step.txt v(vout) i(vsource)
.endc
