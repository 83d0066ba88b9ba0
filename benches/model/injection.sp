Galdre model parameters, test injection

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vddd 0 {vddd}
iiref vdd iref 5u
xbias iref pdiode vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vdd 0 bias

* TESTER LEVELS AND STROBE
vhi vinj_hi 0 1.4
vlo vinj_lo 0 1.2      ; a 0.2 V step, 10 fC on the nominal capacitor
vstrobe inj0 0 pulse(0 {vddd} 5u 5n 5n 10u 100u)
rstrobe inj0 inj 50

* CSA INPUT AS A DRIVEN VIRTUAL GROUND
vin in 0 dc {vin_q}    ; the CSA's virtual ground at its operating level
xinj in inj_plate inj vinj_hi vinj_lo ibinj vdd vddd 0 injection

.nodeset v(iref)=0.95 v(pdiode)={vdd-1.1} v(inj_plate)=1.4

.control
set wr_vecnames
set wr_singlescale
optran 1 1 1 10u 50m 0
echo "galdre: long transient operating point"
* The step's charge passes in tens of nanoseconds, so the first microseconds run at a
* 2 ns ceiling; the slow return needs none.
tran 1n 7u 0 2n
wrdata injection_edge.txt i(vin) i(vlo) v(inj_plate) v(inj)
tran 10n 40u 0 20n
wrdata injection_step.txt i(vin) i(vlo) v(inj_plate) v(inj)
.endc
.end
