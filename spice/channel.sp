* Galdre readout channel

.subckt channel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd vss

* BLOCKS
xbias iref pdiode vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vdd vss bias
xfe in csaout csaout pzin gout gout vrefpz vreff vgf nbias pbias vcas ibgain vdd vss front_end
xshaper gout out vrefpz vbl ibshaper shaper_sum shaper_vr shaper_vrdiv shaper_vbuf vdd vss shaper
xblh out vbl pzin vint ibblh vdd vss blh
xdisc out vth hit ibdisc vdd vddd vss discriminator
xinj in inj_plate inj vinj_hi vinj_lo ibinj vdd vddd vss injection

* WIRE LOADS
xwires in pzin gout out vrefpz vreff vgf hit nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vss wire_loads

.ends channel

* ESTIMATED WIRE LOADS
* Every block is a drawn leaf whose own wiring comes with its extracted netlist, so only the
* routes between leaves are estimated here: the length of each net on the floorplan in the
* design notes, with a fifth more for bends and vias, times 0.07 fF/um for a 0.5 um wire on
* Metal3 (the kit's area and fringe capacitance to substrate). The stability bench
* instantiates the same loads around its opened loops.
.subckt wire_loads in pzin gout out vrefpz vreff vgf hit nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vss
xwin in vss cparasitic c=30f         ; 60 um to the injection and 300 um to the detector bump
xwpz pzin vss cparasitic c=8f        ; 100 um, front end to the holder below it
xwgout gout vss cparasitic c=5f      ; 60 um, front end to shaper
xwout out vss cparasitic c=65f       ; 770 um, shaper to discriminator and back to the holder
xwref vrefpz vss cparasitic c=25f    ; 300 um, front end to shaper divider and bias
xwreff vreff vss cparasitic c=20f    ; 250 um, bias to front end
xwvgf vgf vss cparasitic c=20f
xwhit hit vss cparasitic c=5f        ; 50 um, discriminator to the channel's edge
xwnbias nbias vss cparasitic c=20f
xwpbias pbias vss cparasitic c=20f
xwvcas vcas vss cparasitic c=20f
xwbgain ibgain vss cparasitic c=20f
xwbshp ibshaper vss cparasitic c=15f ; 200 um
xwbdisc ibdisc vss cparasitic c=30f  ; 350 um, bias to discriminator
xwbblh ibblh vss cparasitic c=12f    ; 150 um
xwbinj ibinj vss cparasitic c=30f    ; 350 um, bias to injection
.ends wire_loads
