* follower input at a known level
.param input=0.5
vinput inp 0 {input}
