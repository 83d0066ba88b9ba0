Galdre model parameters, shaper with its loads

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vddd 0 {vddd}
iiref vdd iref 5u
xbias iref pdiode vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vdd 0 bias

* DRIVEN INPUT AND REFERENCE AT THE FRONT END'S LEVELS
vin in 0 dc {vgout_q} ac 0
vref vrefpz 0 dc {vrefpz_q}

* SHAPER WITH THE CHANNEL'S LOADS ON OUT
xshaper in out vrefpz vbl ibshaper shaper_sum shaper_vr shaper_vrdiv shaper_vbuf vdd 0 shaper
vbl vbl 0 0.8
vth vth 0 2.5        ; above any pulse, so the latch stays low
vpz pzin 0 dc {vpz_q}
xdisc out vth hit ibdisc vdd vddd 0 discriminator
xblh out vbl pzin vint ibblh vdd 0 blh
cout out 0 1.06p     ; the benches' 1 pF and the 60 fF wire of out
chit hit 0 20f       ; wire of hit

.nodeset v(nbias)=1.3 v(pbias)={vdd-0.8} v(vcas)=2.1 v(vreff)={vdd-0.7}
.nodeset v(iref)=0.95 v(pdiode)={vdd-1.1} v(shaper_vr)={0.8+0.88*(vdd-1.5)}

.control
set wr_vecnames
set wr_singlescale
optran 1 1 1 10u 50m 0
echo "galdre: long transient operating point"
op
print v(in) v(out) > shaper_point.txt
let middle = v(in)
let low = v(in) - 0.35
let high = v(in) + 0.12
set middle = $&middle
set low = $&low
set high = $&high

* DC TRANSFER
dc vin $middle $low -2m
wrdata shaper_down.txt v(out)
dc vin $middle $high 2m
wrdata shaper_up.txt v(out)

* TRANSFER FUNCTION
alter vin acmag=1
ac dec 20 100 100meg
wrdata shaper_ac.txt v(out)
.endc
.end
