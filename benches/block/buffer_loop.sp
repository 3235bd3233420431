buffer block bench, loop gain by tian's method at inn

.include ../../build/block/models.spice
.temp 27
.param vdd=3.3
.include ../../build/spice/buffer.spice
.option method=gear reltol=1e-4

.param vinp=0.5 gsw=0 ib=5u

vdd VDD 0 {vdd}
ibias IBIAS 0 {ib}

vin vin 0 {vinp}
XRIN vin INP 0 rppd w=5u l=384.8u b=0
XCIN INP 0 cparasitic C=300f

X1 VDD 0 INP INN OUT IBIAS buffer

XRF1 OUT FB 0 rppd w=5u l=384.8u b=0
XRF2 FB SW 0 rppd w=5u l=384.8u b=0
XMSW SW G 0 0 sg13_hv_nmos w=40u l=0.45u ng=1 m=1
vg G 0 {gsw*vdd}
CL OUT 0 10p

* loop break, vp carries the voltage injection, ip the current injection into inn
vp FB INN dc 0 ac 1
ip 0 INN dc 0 ac 0

.control
foreach g 0 1
  alterparam gsw=$g
  reset

  * voltage injection
  alter vp acmag=1
  alter ip acmag=0
  ac dec 40 1 1e9
  set vrun = $curplot
  let vinj = v(inn)
  let iinj = vp#branch
  let a1 = -v(x1.out1)/v(inn)
  let a2 = v(out)/v(x1.out1)
  let cin = imag(vp#branch/v(inn))/(2*pi*frequency)

  * current injection
  alter vp acmag=0
  alter ip acmag=1
  ac dec 40 1 1e9

  * tian: t = (2x - v1 - i2)/(1 - 2x + v1 + i2), x = i1 v2 - v1 i2
  let x = {$vrun}.iinj*v(inn) - {$vrun}.vinj*vp#branch
  let q = 2*x - {$vrun}.vinj - vp#branch
  let t = q/(1 - q)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let a1db = db({$vrun}.a1)
  let a2db = db({$vrun}.a2)
  let cinn = {$vrun}.cin*1e15

  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  meas ac f180 when tph=-180
  meas ac tdb180 find tdb at=f180
  meas ac t0 find tdb at=1
  meas ac a1dc find a1db at=1
  meas ac a2dc find a2db at=1
  meas ac cinn1m find cinn at=1e6
  let pm = 180 + phu
  let gmar = -tdb180
  let ugfm = ugf/1e6
  let k = 1 + $g
  echo "gain $&k: pm $&pm deg, ugf $&ugfm MHz, gain margin $&gmar dB, loop gain $&t0 dB, first stage $&a1dc dB, output stage $&a2dc dB, inn cap $&cinn1m fF"
end
.endc
.end
