Galdre model parameters, front end with its next stage

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
iiref vdd iref 5u
xbias iref pdiode vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vdd 0 bias

* DETECTOR
cdet in 0 3p
ileakage in 0 {ileak}
isignal in 0 dc 0 ac 1

* FRONT END WITH ITS NEXT STAGE
xfe in csaout csaout pzin gout gout vrefpz vreff vgf nbias pbias vcas ibgain vdd 0 front_end
xshaper gout out vrefpz vbl ibshaper shaper_sum shaper_vr shaper_vrdiv shaper_vbuf vdd 0 shaper
vbl vbl 0 0.8
cout out 0 1.06p     ; the benches' 1 pF and the 60 fF wire of out
cwin in 0 30f        ; wire loads of the channel, written here and not taken from channel.sp
cwpz pzin 0 20f
cwgout gout 0 50f

* SERVO IN PLACE OF THE HOLDER
* Holds out at vbl at DC only: its 1e9 s filter opens the loop for AC.
eservo servo_in 0 out vbl 1
rservo servo_in servo 1e9
cservo servo 0 1
gservo pzin 0 servo 0 1e-4   ; loop gain about 900 through Rd and the shaper
ipz pzin 0 dc 0

.nodeset v(in)={vdd-0.7} v(csaout)={vdd-0.7} v(nbias)=1.3 v(pbias)={vdd-0.8} v(vcas)=2.1 v(vreff)={vdd-0.7}
.nodeset v(iref)=0.95 v(pdiode)={vdd-1.1} v(shaper_vr)={0.8+0.88*(vdd-1.5)}

.control
set wr_vecnames
set wr_singlescale
optran 1 1 1 10u 50m 0
echo "galdre: long transient operating point"
op
print v(in) v(csaout) v(pzin) v(gout) v(out) v(vrefpz) > operating_point.txt
let iservo = 1e-4*v(servo)
let low = iservo - 3.5u
let high = iservo + 2.5u
set iserv = $&iservo
set low = $&low
set high = $&high

* RESET AND CSA CURVES
* Each sweep starts at the operating point and runs outwards, so that its first point
* converges from the seeds.
dc ileakage 20p 2n 10p
wrdata reset_up.txt v(in) v(csaout)
dc ileakage 20p -20p -10p
wrdata reset_down.txt v(in) v(csaout)
dc ileakage 20p 250n 1n
wrdata csa_up.txt v(in) v(csaout)
dc ileakage 20p -300n -1n
wrdata csa_down.txt v(in) v(csaout)

* CHARGE TRANSFER, 3 PF AND NO DETECTOR
ac dec 20 100 100meg
wrdata closed_3p.txt v(in) v(csaout) v(pzin) v(gout)
alter cdet c=1f
ac dec 20 100 100meg
wrdata closed_0p.txt v(in) v(csaout) v(pzin) v(gout)
alter cdet c=3p

* GAIN STAGE CURVE, SERVO HELD AT ITS OPERATING CURRENT
alter gservo gain=0
alter @ipz[dc] = $iserv
dc ipz $iserv $high 20n
wrdata gain_up.txt v(pzin) v(gout)
dc ipz $iserv $low -20n
wrdata gain_down.txt v(pzin) v(gout)
.endc
.end
