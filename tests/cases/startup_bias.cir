* bias current through the startup bench's ammeter: zero until start, a straight line to level over first,
* and another to final over second; it is a voltage pwl in uA through a transconductance, whose corners are time points
.param start=2u first=10u level=5 second=10u final=5
vshape shape 0 pwl(0 0 {start} 0 {start + first} {level} {start + first + second} {final})
vdiode ibias 0 2
vbias ibias sink 0
gsink sink 0 shape 0 1u
