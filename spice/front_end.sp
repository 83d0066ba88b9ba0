* Front end of the Galdre channel, drawn as one cell

.subckt front_end in csaout fb pzin gout gfb vrefpz vreff vgf nbias pbias vcas ibgain vdd vss
xcsa in csaout fb vgf nbias pbias vcas vdd vss csa
xpz csaout pzin gout gfb vrefpz vreff vgf ibgain vdd vss pz_gain
.ends front_end
