* eleven input pins behind host sides that follow the host supply while level is high, each with a known
* capacitance, part of which depends on whether the inputs are low or high
.param vdd=3.3 vio=3.3 range_base=2f range_low=1f range_high=0.5f
.csparam vdd_used={vdd}
.csparam vio_used={vio}
vlevel level 0 {vio}
vhost host 0 pwl(0 {vio} 1u {vio} 11u 0 12u 0 22u {vio})
.subckt hostside host level out
bdrive drive 0 v=v(host)*v(level)/3.3
rdrive drive out 1k
.ends hostside
.subckt pinload pin level base=1f low=1f high=1f
cbase pin 0 {base}
cstate pin 0 c='v(level) < 1.65 ? low : high'
.ends pinload
xhost0 host level h0 hostside
xhost1 host level h1 hostside
xhost2 host level h2 hostside
xhost3 host level h3 hostside
xhost4 host level h4 hostside
xhost5 host level h5 hostside
xhost6 host level h6 hostside
xhost7 host level h7 hostside
xhost8 host level h8 hostside
xhost9 host level h9 hostside
xhostrange host level hrange hostside
vsense_d0 h0 d0 dc 0 ac 0
vsense_d1 h1 d1 dc 0 ac 0
vsense_d2 h2 d2 dc 0 ac 0
vsense_d3 h3 d3 dc 0 ac 0
vsense_d4 h4 d4 dc 0 ac 0
vsense_d5 h5 d5 dc 0 ac 0
vsense_d6 h6 d6 dc 0 ac 0
vsense_d7 h7 d7 dc 0 ac 0
vsense_d8 h8 d8 dc 0 ac 0
vsense_d9 h9 d9 dc 0 ac 0
vsense_range hrange range dc 0 ac 0
* even pins are larger while low, odd pins while high
xload0 d0 level pinload base=10f low=4f high=1f
xload1 d1 level pinload base=11.5f low=1f high=3f
xload2 d2 level pinload base=13f low=4f high=1f
xload3 d3 level pinload base=14.5f low=1f high=3f
xload4 d4 level pinload base=16f low=4f high=1f
xload5 d5 level pinload base=17.5f low=1f high=3f
xload6 d6 level pinload base=19f low=4f high=1f
xload7 d7 level pinload base=20.5f low=1f high=3f
xload8 d8 level pinload base=22f low=4f high=1f
xload9 d9 level pinload base=23.5f low=1f high=3f
xloadrange range level pinload base={range_base} low={range_low} high={range_high}
