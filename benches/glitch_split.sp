lirladder one leg stepped alone, code 0 to 2**bit and back
.include ../spice/lirladder.spice
.include stimulus.spice

.param gain=1 bit=9

* edges at 2 us (bit set) and 4 us (bit cleared)
.param dwell=2u edge=2n
.param c0=0 c1={2**bit} c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 c8=0 c9=0 c10=0 c11=0
.param r0={gain-1} r1={gain-1} r2={gain-1} r3={gain-1} r4={gain-1} r5={gain-1}
.param r6={gain-1} r7={gain-1} r8={gain-1} r9={gain-1} r10={gain-1} r11={gain-1}
.csparam dwell_used={dwell}
.csparam edge_used={edge}
.csparam bit_used={bit}

vdd vdd 0 {vdd}
vio vio 0 {vio}
vsource vsource 0 {vref}
rsource vsource vref 2

xcode vio 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 range sequence
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 range vout lirladder
cload vout 0 10p

.save v(vout) v(vref) v(xdut.xcore.vlad)
.save v(xdut.xcore.xladder.s0) v(xdut.xcore.xladder.s1) v(xdut.xcore.xladder.s2) v(xdut.xcore.xladder.s3)
.save v(xdut.xcore.xladder.s4) v(xdut.xcore.xladder.s5) v(xdut.xcore.xladder.s6) v(xdut.xcore.xladder.s7)
.save v(xdut.xcore.xladder.s8) v(xdut.xcore.xladder.s9)

.control
tran 0.5n 6u 0 1n
let dwell = dwell_used
let bit = bit_used
set bit = "$&bit"
let switch_node = v(xdut.xcore.xladder.s{$bit})
let vlad = v(xdut.xcore.vlad)

* the switch node's swing and vlad's step, from the settled values before and after each edge
let set_at = dwell
let clear_at = 2*dwell
let before_at = dwell - 10e-9
let after_at = 2*dwell - 10e-9
let end_at = 3*dwell - 10e-9
meas tran switch_low find switch_node at=$&before_at
meas tran switch_high find switch_node at=$&after_at
meas tran vlad_low find vlad at=$&before_at
meas tran vlad_high find vlad at=$&after_at
meas tran vlad_end find vlad at=$&end_at
let switch_middle = (switch_low + switch_high)/2
let vlad_middle = (vlad_low + vlad_high)/2
let host_set = set_at + edge_used/2
let host_clear = clear_at + edge_used/2

* switching instant from the host's edge, and each leg's own delay from its switch node to vlad
meas tran switch_set when switch_node=$&switch_middle rise=1 td=$&set_at
meas tran switch_clear when switch_node=$&switch_middle fall=1 td=$&clear_at
meas tran vlad_set when vlad=$&vlad_middle rise=1 td=$&set_at
meas tran vlad_clear when vlad=$&vlad_middle fall=1 td=$&clear_at
let switch_set_ns = 1e9*(switch_set - host_set)
let switch_clear_ns = 1e9*(switch_clear - host_clear)
let leg_set_ns = 1e9*(vlad_set - switch_set)
let leg_clear_ns = 1e9*(vlad_clear - switch_clear)

* area delay of vlad from the host's edge, the time that weighs the bit's share of the impulse
let step = vlad_high - vlad_low
let lag_set = (time ge host_set)*(time le clear_at)*(vlad_high - vlad)/step
let lag_clear = (time ge host_clear)*(vlad - vlad_end)/step
meas tran area_set integ lag_set from=$&host_set to=$&clear_at
meas tran area_clear integ lag_clear from=$&host_clear to=$&end_at
let area_set_ns = 1e9*area_set
let area_clear_ns = 1e9*area_clear
print step switch_set_ns switch_clear_ns leg_set_ns leg_clear_ns area_set_ns area_clear_ns
.endc
