Galdre model parameters, discriminator

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vddd 0 {vddd}
iiref vdd iref 5u
xbias iref pdiode vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vdd 0 bias

* THRESHOLD AND INPUT
vth vth 0 1.0
vslow slow 0 pwl(0 -15m 5u -15m 65u 15m 75u 15m 135u -15m 140u -15m)
vfast fast 0 pwl(0 -50m 2u -50m 2.005u 50m 6u 50m 6.005u -50m 10u -50m)
vselect select 0 1
bdrive drive 0 v = v(select) < 1.5 ? 1.0 + v(slow) : 1.0 + v(fast)
rsource drive out 100    ; about the shaper's output resistance

* DISCRIMINATOR WITH ITS LOAD
xdisc out vth hit ibdisc vdd vddd 0 discriminator
chit hit 0 20f           ; wire of hit

.nodeset v(iref)=0.95 v(pdiode)={vdd-1.1}

.control
set wr_vecnames
set wr_singlescale
optran 1 1 1 10u 50m 0
echo "galdre: long transient operating point"

* TRIP LEVELS FROM A SLOW RAMP
tran 10n 140u 0 20n
wrdata discriminator_ramp.txt v(out) v(hit) v(vddd)

* DELAY FROM 50 MV STEPS
alter vselect dc = 2
tran 1n 10u 0 2n
wrdata discriminator_step.txt v(out) v(hit) v(vddd)
.endc
.end
