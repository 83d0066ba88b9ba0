* Galdre readout channel

.subckt channel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd vss

* BLOCKS
xbias iref vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vdd vss bias
xfe in csaout csaout pzin gout gout vrefpz vreff vgf nbias pbias vcas ibgain vdd vss front_end
xshaper gout out vrefpz vbl ibshaper shaper_sum shaper_vr shaper_vrdiv shaper_vbuf vdd vss shaper
xblh out vbl pzin ibblh vdd vss blh
xdisc out vth hit ibdisc vdd vddd vss discriminator
xinj in inj_plate inj vinj_hi vinj_lo ibinj vdd vddd vss injection

* WIRE LOADS
xwires in pzin gout out vrefpz vreff vgf hit nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vss wire_loads

.ends channel

* ESTIMATED WIRE LOADS
* Only the routes outside the drawn front end are estimated here, since its own wiring
* comes with its extracted netlist. The long runs are the shaper and reference nets
* across the channel, and the bias lines. The stability bench instantiates the same
* loads around its opened loops.
.subckt wire_loads in pzin gout out vrefpz vreff vgf hit nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vss
xwin in vss cparasitic c=30f
xwpz pzin vss cparasitic c=20f
xwgout gout vss cparasitic c=50f
xwout out vss cparasitic c=60f
xwref vrefpz vss cparasitic c=80f
xwreff vreff vss cparasitic c=40f
xwvgf vgf vss cparasitic c=40f
xwhit hit vss cparasitic c=20f
xwnbias nbias vss cparasitic c=30f
xwpbias pbias vss cparasitic c=30f
xwvcas vcas vss cparasitic c=30f
xwbgain ibgain vss cparasitic c=30f
xwbshp ibshaper vss cparasitic c=30f
xwbdisc ibdisc vss cparasitic c=30f
xwbblh ibblh vss cparasitic c=30f
xwbinj ibinj vss cparasitic c=30f
.ends wire_loads
