* follower output at a known level
.param output=0.5
voutput vout 0 {output}
