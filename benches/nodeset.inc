* STARTING POINT OF THE OPERATING POINT
* The DC solution is hard to find with mismatch and at the cold corner, because the CSA
* input hangs on picoamperes and several nodes sit behind filters of up to a millisecond.
* They are started near their expected levels; the solution itself is not changed.
.nodeset v(in)={vdd-0.7} v(xchannel.csaout)={vdd-0.7}
.nodeset v(xchannel.nbias)=1.3 v(xchannel.pbias)={vdd-0.8} v(xchannel.vcas)=2.1 v(xchannel.vreff)={vdd-0.7}
.nodeset v(xchannel.shaper_vr)={0.8+0.88*(vdd-1.5)} v(xchannel.inj_plate)=1.4
.nodeset v(xchannel.vint)=0.8
* The output at its baseline: with the drawn holder the channel deck at tt and 0 pA failed
* every stepping method and fell back to the long transient. A seed on pzin as well lost
* the same deck at 20 pA.
.nodeset v(out)=0.8
* The gain-stage output near its level: with every leaf drawn, one dispersion sample at tt
* lost its transient operating point ("timestep too small") without it.
.nodeset v(xchannel.gout)={vdd-0.7}
* The reference diode and the PMOS diode it feeds, near their levels at slow (0.964 V and
* vdd - 1.115 V): without them one mismatch sample of testmode at slow failed Newton, gmin
* and source stepping and the transient's first point ("trouble with node iref"). Seeds of
* 0.85 V and vdd - 1.0 V converged that deck but lost the linearity deck at slow.
.nodeset v(iref)=0.95 v(xchannel.pdiode)={vdd-1.1}
