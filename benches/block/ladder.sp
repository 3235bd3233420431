ladder cell, all 1024 codes in one dc sweep, tt_3v3_27c

.include ../../build/block/models.spice
.include ../../build/spice/ladder.spice
.include ../stimulus.spice
.option method=gear reltol=1e-4
.temp 27
.param vdd=3.3 vio=3.3 vref=1.0

* supplies and reference
vdd vdd 0 {vdd}
vio vio 0 {vio}
vsrc vsrc 0 {vref}
rsrc vsrc vref 2

* code in Gray order through the host drivers
vindex index 0 0
xcode vio 0 index code d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 graysweep

* device under test
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 out ladder

* route to the buffer input
xcout out 0 cparasitic c=20f

.dc vindex 0 1023 1
.save v(code) v(out) i(vsrc)
.print dc v(code) v(out) i(vsrc)
.end
