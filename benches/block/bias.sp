bias cell start-up bench

.include ../../build/block/models.spice
.include ../../build/spice/bias.spice
.option method=gear reltol=1e-4
.temp 27

.param vdd=3.3 ramp_us=1
.param tstop={ramp_us*1u+200u}

* supply ramp
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vss vss 0 0

x1 vdd vss ibias bias

* stand-in for the buffer's bias diode
xload ibias ibias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1

.save v(vdd) v(ibias) v(x1.startup) i(vdd)
.save @n.x1.xmout.nsg13_hv_nmos[ids]
.save @n.x1.xmpull3.nsg13_hv_pmos[ids]
.save @n.x1.xmstart.nsg13_hv_nmos[ids]

.tran 10n {tstop}

.csparam vdd_final={vdd}
.csparam tstop_s={tstop}

.control
run

let v90 = 0.9 * vdd_final
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran ibias_final find @n.x1.xmout.nsg13_hv_nmos[ids] at=$&tstop_s
meas tran ipullup_final find @n.x1.xmpull3.nsg13_hv_pmos[ids] at=$&tstop_s
meas tran imstart_final find @n.x1.xmstart.nsg13_hv_nmos[ids] at=$&tstop_s
meas tran ibias_peak max @n.x1.xmout.nsg13_hv_nmos[ids]
meas tran isupply_final find i(vdd) at=$&tstop_s

* settling to 5 % of the final bias current
let bias_error = abs(@n.x1.xmout.nsg13_hv_nmos[ids] / ibias_final - 1)
meas tran t_inside when bias_error=0.05 cross=last
let settle_us = (t_inside - t90) * 1e6
if settle_us < 0
  let settle_us = 0
end

let ibias_ua = ibias_final * 1e6
let peak_ua = ibias_peak * 1e6
let startup_ua = (abs(ipullup_final) + abs(imstart_final)) * 1e6
let cell_ua = -isupply_final * 1e6 - ibias_ua
print settle_us ibias_ua peak_ua startup_ua cell_ua
.endc

.end
