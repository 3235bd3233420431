lirladder major-carry glitch, code 511 to 512 and back
.include ../spice/lirladder.spice
.include stimulus.spice

.param gain=1

* edges at 4 us (2**carry - 1 to 2**carry) and 8 us (back); carry 9 is the major carry
.param carry=9 dwell=4u edge=2n
.csparam dwell_used={dwell}
.csparam carry_used={carry}
.param below={2**carry - 1}
.param c0={below} c1={below + 1} c2={below} c3={below} c4={below} c5={below} c6={below} c7={below} c8={below}
.param c9={below} c10={below} c11={below}
.param r0={gain-1} r1={gain-1} r2={gain-1} r3={gain-1} r4={gain-1} r5={gain-1}
.param r6={gain-1} r7={gain-1} r8={gain-1} r9={gain-1} r10={gain-1} r11={gain-1}

vdd vdd 0 {vdd}
vio vio 0 {vio}
vsource vsource 0 {vref}
rsource vsource vref 2

xcode vio 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 range sequence
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 range vout lirladder
cload vout 0 10p

.save v(vout) v(vref) i(vsource) v(xdut.xcore.vlad)
.save v(xdut.xcore.xladder.d0_t) v(xdut.xcore.xladder.d0_b) v(xdut.xcore.xladder.s0)
.save v(xdut.xcore.xladder.d1_t) v(xdut.xcore.xladder.d1_b) v(xdut.xcore.xladder.s1)
.save v(xdut.xcore.xladder.d2_t) v(xdut.xcore.xladder.d2_b) v(xdut.xcore.xladder.s2)
.save v(xdut.xcore.xladder.d3_t) v(xdut.xcore.xladder.d3_b) v(xdut.xcore.xladder.s3)
.save v(xdut.xcore.xladder.d4_t) v(xdut.xcore.xladder.d4_b) v(xdut.xcore.xladder.s4)
.save v(xdut.xcore.xladder.d5_t) v(xdut.xcore.xladder.d5_b) v(xdut.xcore.xladder.s5)
.save v(xdut.xcore.xladder.d6_t) v(xdut.xcore.xladder.d6_b) v(xdut.xcore.xladder.s6)
.save v(xdut.xcore.xladder.d7_t) v(xdut.xcore.xladder.d7_b) v(xdut.xcore.xladder.s7)
.save v(xdut.xcore.xladder.d8_t) v(xdut.xcore.xladder.d8_b) v(xdut.xcore.xladder.s8)
.save v(xdut.xcore.xladder.d9_t) v(xdut.xcore.xladder.d9_b) v(xdut.xcore.xladder.s9)

.control
tran 1n 12u 0 2n
let dwell = dwell_used
let window = 3e-6

* area and peak outside the band between the settled values before and after each edge, over the window
let up_at = dwell
let up_before = up_at - 10e-9
let up_after = up_at + dwell - 10e-9
let up_end = up_at + window
meas tran up_old find v(vout) at=$&up_before
meas tran up_new find v(vout) at=$&up_after
let up_high = max(up_old, up_new)
let up_low = min(up_old, up_new)
let up_inside = (time ge up_at)*(time le up_end)
let up_outside = up_inside*((v(vout) - up_high)*(v(vout) gt up_high) + (up_low - v(vout))*(v(vout) lt up_low))
meas tran up_area integ up_outside from=$&up_at to=$&up_end
let impulse_up_nvs = 1e9*up_area
let peak_up_mv = 1e3*vecmax(up_outside)

let down_at = 2*dwell
let down_before = down_at - 10e-9
let down_after = down_at + dwell - 10e-9
let down_end = down_at + window
meas tran down_old find v(vout) at=$&down_before
meas tran down_new find v(vout) at=$&down_after
let down_high = max(down_old, down_new)
let down_low = min(down_old, down_new)
let down_inside = (time ge down_at)*(time le down_end)
let down_outside = down_inside*((v(vout) - down_high)*(v(vout) gt down_high) + (down_low - v(vout))*(v(vout) lt down_low))
meas tran down_area integ down_outside from=$&down_at to=$&down_end
let impulse_down_nvs = 1e9*down_area
let peak_down_mv = 1e3*vecmax(down_outside)

let impulse_nvs = impulse_up_nvs
let peak_mv = peak_up_mv
if impulse_down_nvs gt impulse_up_nvs
  let impulse_nvs = impulse_down_nvs
  let peak_mv = peak_down_mv
end
print impulse_up_nvs impulse_down_nvs impulse_nvs peak_mv

let iref_peak_ma = 1e3*vecmax(abs(i(vsource)))
print iref_peak_ma

* break-before-make of every bit on both edges, as in the step bench: a switch conducts while its gate is
* more than 0.3 V above the lower of its two terminals. The carry bit rises on the first edge and every bit
* below it falls, and a bit whose edges cannot be measured leaves the margin unprinted
let bbm_margin_ns = 1e3
let visited = 0
let measured = 0
foreach bit 0 1 2 3 4 5 6 7 8 9
  if $bit gt carry_used
    break
  end
  set net = xdut.xcore.xladder
  unlet made_up made_down rise_ns fall_ns
  let switch_node = v({$net}.s$bit)
  let reference_gate = v({$net}.d{$bit}_t) - v(vref) + (v(vref) - switch_node)*(switch_node lt v(vref))
  let ground_gate = v({$net}.d{$bit}_b) - switch_node*(switch_node lt 0)
  if $bit eq carry_used
    meas tran made_up trig ground_gate val=0.3 fall=last td=$&up_at targ reference_gate val=0.3 rise=1 td=$&up_at
    meas tran made_down trig reference_gate val=0.3 fall=last td=$&down_at targ ground_gate val=0.3 rise=1 td=$&down_at
    let rise_ns = 1e9*made_up
    let fall_ns = 1e9*made_down
  else
    meas tran made_up trig reference_gate val=0.3 fall=last td=$&up_at targ ground_gate val=0.3 rise=1 td=$&up_at
    meas tran made_down trig ground_gate val=0.3 fall=last td=$&down_at targ reference_gate val=0.3 rise=1 td=$&down_at
    let rise_ns = 1e9*made_down
    let fall_ns = 1e9*made_up
  end
  let visited = visited + 1
  let measured = measured + 1 + 0*rise_ns + 0*fall_ns
  if measured eq visited
    echo "dead_rise_d$bit = $&rise_ns"
    echo "dead_fall_d$bit = $&fall_ns"
    let bbm_margin_ns = min(bbm_margin_ns, min(rise_ns, fall_ns))
  end
end
if measured eq carry_used + 1
  print bbm_margin_ns
end
.endc
