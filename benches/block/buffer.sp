buffer block bench, dc figures

.include ../../build/block/models.spice
.temp 27
.param vdd=3.3
.include ../../build/spice/buffer.spice
.option method=gear reltol=1e-4

.param vsup={vdd} vinp=0.5 gsw=0 ib=5u

* supply and bias current
vdd VDD 0 {vsup}
ibias IBIAS 0 {ib}

* ladder source
vin vin 0 {vinp}
XRIN vin INP 0 rppd w=5u l=384.8u b=0
XCIN INP 0 cparasitic C=300f

X1 VDD 0 INP INN OUT IBIAS buffer

* gain network, switch on in range 2
XRF1 OUT FB 0 rppd w=5u l=384.8u b=0
XRF2 FB SW 0 rppd w=5u l=384.8u b=0
XMSW SW G 0 0 sg13_hv_nmos w=40u l=0.45u ng=1 m=1
vg G 0 {gsw*vsup}
vp FB INN dc 0
CL OUT 0 10p

.control
* mid-scale, both ranges
op
let idd1 = -i(vdd)*1e6
let vos1 = (v(out) - v(inp))*1e3
echo "range 1: idd $&idd1 uA, offset $&vos1 mV"
alterparam gsw=1
reset
op
let idd2 = -i(vdd)*1e6
let vos2 = (v(out)/2 - v(inp))*1e3
let vin2 = (v(inn) - v(inp))*1e3
echo "range 2: idd $&idd2 uA, offset out/2-inp $&vos2 mV, inn-inp $&vin2 mV"

* bottom of range 1
alterparam gsw=0
reset
dc vin 0 0.2 0.5m
let err = v(out) - v(inp)
meas dc err23 find err at=0.023
meas dc err31 find err at=0.03125
meas dc gate23 find v(x1.out1) at=0.023
echo "bottom: error $&err23 V at 23 mV, $&err31 V at 31.25 mV, out1 $&gate23 V"

* common mode, range 1
dc vin 0 1.0 5m
let err = v(out) - v(inp)
meas dc elo find err at=0.03125
meas dc ehi find err at=1.0
let cmrr = 20*log10(0.96875/abs(ehi - elo))
echo "cmrr $&cmrr dB over 31.25 mV to 1 V"

* top of range 2 at 3.0 V
alterparam vsup=3.0
alterparam gsw=1
reset
dc vin 0.9 1.5 1m
let ein = abs(v(inn) - v(inp))
meas dc out1001 find v(out) at=1.001
meas dc ein1001 find ein at=1.001
meas dc vlim when ein=0.5m cross=1
meas dc outlim find v(out) at=vlim
echo "top at 3.0 V: out $&out1001 V at 1.001 V in, |inn-inp| $&ein1001 V, linear to $&outlim V"
.endc
.end
