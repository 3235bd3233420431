* lirladder top level

* the loop is closed here, so that the loop bench can open it between FB and INN
.subckt lirladder VDD VSS VREF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE VOUT
xcore VDD VSS VREF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE VOUT fb fb lirladder_open
.ends lirladder

.subckt lirladder_open VDD VSS VREF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE VOUT FB INN
xladder VDD VSS VREF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 vlad ladder
xoutput VDD VSS vlad RANGE VOUT FB INN lirladder_output
.ends lirladder_open

* buffer, gain network and bias with their wire loads, placed once more by the model bench as a replica
.subckt lirladder_output VDD VSS INP RANGE VOUT FB INN
xbuffer VDD VSS INP INN VOUT ibias buffer
xgainnet VDD VSS VOUT FB RANGE gainnet
xbias VDD VSS ibias bias

* wire loads between the blocks, from a routing estimate of about 0.1 fF/um
xwinp INP VSS cparasitic C=20f
xwfb FB VSS cparasitic C=10f
xwinn INN VSS cparasitic C=5f
xwvout VOUT VSS cparasitic C=30f
xwibias ibias VSS cparasitic C=10f
.ends lirladder_output
