Galdre channel, baseline shift with leakage from 0 to 20 pA
.include spice/channel.sp
.include benches/common_tester.inc
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50

vth0 vth0 0 2.5
rth vth0 vth 50
vlo0 vlo0 0 1.2
rlo vlo0 vinj_lo 50
vstrobe inj0 0 0
rstrobe inj0 inj 50

cdet in 0 3p
ileakage in 0 0
* full-scale pulse in the first run, for the scale of the shift
isignal in 0 pulse(0 2.8u 10u 1n 1n 9n 1)

.include benches/nodeset.inc
xchannel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd 0 channel
cload out 0 1p

.control
* A failed Newton solution falls back to a 50 ms transient with all sources on, which
* settles the millisecond filters and the holder (the start-up limit is 50 ms). The design
* notes keep the other fallbacks tried ("DC operating points after the changes").
optran 1 1 1 10u 50m 0
echo "galdre: long transient operating point"
set wr_vecnames
set wr_singlescale
save v(out) v(xchannel.gout) v(xchannel.pzin) v(xchannel.csaout) v(in) v(xchannel.vint)
tran 20n 20u
* holder's integrator at the end of the run
* Its output current has no node of its own once the holder is extracted, so the
* integrator's level is printed. The current against the holder's input is the leaf's
* own row.
let blh_vint = v(xchannel.vint)[length(time)-1]
echo "blh_vint_0pa_v = $&blh_vint"
wrdata baseline_0.txt v(out) v(xchannel.gout) v(xchannel.pzin) v(xchannel.csaout) v(in)
alter ileakage dc = 2e-11
alter @isignal[pulse] = [ 0 0 10u 1n 1n 9n 1 ]
tran 20n 20u
let blh_vint = v(xchannel.vint)[length(time)-1]
echo "blh_vint_20pa_v = $&blh_vint"
wrdata baseline_2e-11.txt v(out) v(xchannel.gout) v(xchannel.pzin) v(xchannel.csaout) v(in)
.endc
.end
