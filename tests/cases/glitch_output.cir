* VOUT for the glitch bench: after each edge (4 us and 8 us) a triangle of height *_peak and base *_base
* leaves the band between the old and the new value at the edge of the band that it points away from,
* then the output moves to its new value inside the band
.param dwell=4u old=0.4995 new=0.5 up_peak=0.1 up_base=100n down_peak=-0.05 down_base=300n
.csparam dwell_used={dwell}
.param carry=9
.csparam carry_used={carry}
.param up_edge={up_peak > 0 ? max(old, new) : min(old, new)}
.param down_edge={down_peak > 0 ? max(old, new) : min(old, new)}
vout vout 0 pwl(0 {old} 4u {old} 4.001u {up_edge} {4.001u+up_base/2} {up_edge+up_peak} {4.001u+up_base} {up_edge}
+ {4.002u+up_base} {new} 8u {new} 8.001u {down_edge} {8.001u+down_base/2} {down_edge+down_peak}
+ {8.001u+down_base} {down_edge} {8.002u+down_base} {old})
rout vout 0 1k
