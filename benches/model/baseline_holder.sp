Galdre model parameters, baseline holder

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
iiref vdd iref 5u
xbias iref pdiode vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vdd 0 bias

* HOLDER BETWEEN A DRIVEN OUTPUT AND PZIN
* A bench servo closes the loop at DC only (1e9 s), so that the integrator sits at its
* balance point for the AC run; the transient then opens it and steps out.
vbl vbl 0 0.8
vpz pzin 0 dc {vpz_q}
hsense sense 0 vpz 1e8   ; large enough that the balance sits within 10 pA, small enough that a
*                           railed holder cannot satisfy the loop, so the DC solution is unique
rservo sense servo 1e9
cservo servo 0 1
vstepsource step 0 pwl(0 0 100u 0 101u {blh_step} 3m {blh_step})
eout out vbl_shift servo 0 1
vac vbl_shift vstep dc 0 ac 0
estep2 vstep vbl step 0 1
xblh out vbl pzin vint ibblh vdd 0 blh
cload out 0 1p       ; the benches' load on out

.nodeset v(nbias)=1.3 v(pbias)={vdd-0.8} v(vcas)=2.1 v(vreff)={vdd-0.7}
.nodeset v(iref)=0.95 v(pdiode)={vdd-1.1} v(out)=0.8 v(vint)=0.8

.options sparse

.control
set wr_vecnames
set wr_singlescale
optran 1 1 1 10u 50m 0
echo "galdre: long transient operating point"
op
print v(out) v(vbl) i(vpz) v(vint) > holder_point.txt

* TRANSCONDUCTANCE
alter vac acmag=1
ac dec 10 0.1 100k
wrdata holder_ac.txt i(vpz) v(out)
alter vac acmag=0

* DC RANGE, SERVO OPEN
alter hsense gain=0
dc vac -60m 60m 0.5m
wrdata holder_curve.txt i(vpz) v(out)

* LARGE STEP, SERVO HELD
alter hsense gain=1e8
tran 1u 2m 0 2u
wrdata holder_step.txt i(vpz) v(out) v(vint)
.endc
.end
