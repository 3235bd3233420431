* supply ramp of the startup bench, with a known current drawn through the cell's supply ammeter at the end
.param vdd=3.3 ramp_us=1 design_ua=5 cell_ua=12
.csparam ramp_used={ramp_us*1e-6}
.csparam design_used={design_ua*1e-6}
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vcell vdd cellsupply 0
rcell cellsupply 0 {vdd/(cell_ua*1e-6)}
.tran 10n {ramp_us*1u + 200u} 0 10n
