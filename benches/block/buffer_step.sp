buffer block bench, full-scale step, slew and settling

.include ../../build/block/models.spice
.temp 27
.param vdd=3.3
.include ../../build/spice/buffer.spice
.option method=gear reltol=1e-4

.param gsw=0 ib=5u

vdd VDD 0 {vdd}
ibias IBIAS 0 {ib}

* code 32 to 1023 and back
vin vin 0 pulse(0.03125 0.999 1u 1n 1n 5u 10u)
XRIN vin INP 0 rppd w=5u l=384.8u b=0
XCIN INP 0 cparasitic C=300f

X1 VDD 0 INP INN OUT IBIAS buffer

XRF1 OUT FB 0 rppd w=5u l=384.8u b=0
XRF2 FB SW 0 rppd w=5u l=384.8u b=0
XMSW SW G 0 0 sg13_hv_nmos w=40u l=0.45u ng=1 m=1
vg G 0 {gsw*vdd}
vp FB INN dc 0
CL OUT 0 10p

.control
foreach g 0 1
  alterparam gsw=$g
  reset
  tran 1n 11u
  let k = 1 + $g
  let lsb = 0.9765625e-3*k

  * settling to within 1 lsb of the value at the end of each plateau
  meas tran vhi find v(out) at=5.99u
  meas tran vlo find v(out) at=10.99u
  let ehi = abs(v(out) - vhi)
  let elo = abs(v(out) - vlo)
  meas tran tup when ehi=lsb cross=last from=1u to=5.99u
  meas tran tdn when elo=lsb cross=last from=6u to=10.99u
  let ts_up = (tup - 1u)*1e6
  let ts_dn = (tdn - 6u)*1e6

  * slew, 20 to 80 percent
  let span = vhi - vlo
  let l20 = vlo + 0.2*span
  let l80 = vlo + 0.8*span
  meas tran r20 when v(out)=l20 rise=1
  meas tran r80 when v(out)=l80 rise=1
  meas tran f80 when v(out)=l80 fall=1
  meas tran f20 when v(out)=l20 fall=1
  let sr_up = 0.6*span/(r80 - r20)/1e6
  let sr_dn = 0.6*span/(f20 - f80)/1e6

  echo "gain $&k: settle up $&ts_up us, down $&ts_dn us, slew up $&sr_up V/us, down $&sr_dn V/us, out $&vlo to $&vhi V"
end
.endc
.end
