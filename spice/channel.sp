* Galdre readout channel

.subckt channel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd vss

* BLOCKS
xbias iref vrefpz vgf ibcsa ibgain ibshaper ibdisc ibblh ibinj vdd vss bias
xcsa in csaout csaout vgf ibcsa vdd vss csa
xpz csaout pzin gout gout vrefpz vgf ibgain vdd vss pz_gain
xshaper gout out vrefpz vbl ibshaper vdd vss shaper
xblh out vbl pzin ibblh vdd vss blh
xdisc out vth hit ibdisc vdd vddd vss discriminator
xinj in inj vinj_hi vinj_lo ibinj vdd vddd vss injection

* ESTIMATED WIRE LOADS
* The CSA and pole-zero nets are short (one drawn cell). The long runs are the shaper
* and reference nets across the channel, and the bias lines.
xwin in vss cparasitic c=30f
xwcsa csaout vss cparasitic c=40f
xwpz pzin vss cparasitic c=20f
xwgout gout vss cparasitic c=50f
xwout out vss cparasitic c=60f
xwref vrefpz vss cparasitic c=80f
xwvgf vgf vss cparasitic c=40f
xwhit hit vss cparasitic c=20f
xwbcsa ibcsa vss cparasitic c=30f
xwbgain ibgain vss cparasitic c=30f
xwbshp ibshaper vss cparasitic c=30f
xwbdisc ibdisc vss cparasitic c=30f
xwbblh ibblh vss cparasitic c=30f
xwbinj ibinj vss cparasitic c=30f

.ends channel
