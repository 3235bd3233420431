gainnet feedback network bench

.include ../../build/block/models.spice
.include ../../build/spice/gainnet.spice
.option method=gear reltol=1e-4
.temp 27

.param vdd=3.3

vdd vdd 0 {vdd}
vss vss 0 0
vrange range 0 0

* out is the buffer output, driven directly
vout out 0 dc 1 ac 1

x1 vdd vss out fb range gainnet

* buffer input gate
cfb fb 0 0.2p

.csparam vdd_value={vdd}

.control
set gain_list = ( 1 2 )
foreach gain $gain_list
  if $gain = 1
    alter vrange dc = 0
    alter vout dc = 1
  else
    alter vrange dc = $&vdd_value
    alter vout dc = 2
  end
  echo "gain $gain"

  op
  let ratio = v(fb) / v(out)
  let gain_error_pct = (1 / ratio / $gain - 1) * 100
  print ratio gain_error_pct
  if $gain = 1
    let switch_leak = @n.x1.xmswitch.nsg13_hv_nmos[ids]
    print switch_leak
  else
    let ron = v(x1.switch_drain) / @n.x1.xmswitch.nsg13_hv_nmos[ids]
    print ron
  end

  ac dec 100 1k 1g
  let beta = v(fb) / v(out)
  let lag = -180 / pi * cph(beta)
  let beta_rel = abs(beta) / abs(beta[0])
  let beta_db = db(beta_rel)
  meas ac lag_3m find lag at=3e6
  meas ac lag_6m find lag at=6e6
  meas ac lag_peak max lag
  meas ac rel_100m find beta_rel at=100e6
  meas ac rel_500m find beta_rel at=500e6

  * ccomp can hold the ratio within 3 dB up to 1 GHz
  meas ac beta_db_min min beta_db
  if beta_db_min < -3
    meas ac f_3db when beta_db=-3 fall=1
  else
    echo "no -3 dB point below 1 GHz"
  end

  * single pole giving the same lag, only meaningful for a lag
  if lag_3m > 0
    let pole_3m = 3e6 / tan(lag_3m * pi / 180)
    print pole_3m
  end
  if lag_6m > 0
    let pole_6m = 6e6 / tan(lag_6m * pi / 180)
    print pole_6m
  end
end
.endc

.end
