* VOUT for the glitch bench with a damaged value in the middle of its waveform
.param dwell=4u
.csparam dwell_used={dwell}
.param carry=9
.csparam carry_used={carry}
vout vout 0 pwl(0 0.4995 4u 0.4995 4.001u 0.5 4.05u O.6 4.1u 0.5 8u 0.5 8.001u 0.4995)
rout vout 0 1k
