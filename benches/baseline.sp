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
save v(out) v(xchannel.gout) v(xchannel.pzin) v(xchannel.csaout) v(in)
tran 20n 20u
* holder current into pzin at the end of the run
let iblh = (@n.xchannel.xblh.xmp6.nsg13_hv_pmos[ids] - @n.xchannel.xblh.xmn5.nsg13_hv_nmos[ids])*1e9
echo "blh_current_0pa_na = $&iblh"
wrdata baseline_0.txt v(out) v(xchannel.gout) v(xchannel.pzin) v(xchannel.csaout) v(in)
alter ileakage dc = 2e-11
alter @isignal[pulse] = [ 0 0 10u 1n 1n 9n 1 ]
tran 20n 20u
let iblh = (@n.xchannel.xblh.xmp6.nsg13_hv_pmos[ids] - @n.xchannel.xblh.xmn5.nsg13_hv_nmos[ids])*1e9
echo "blh_current_20pa_na = $&iblh"
wrdata baseline_2e-11.txt v(out) v(xchannel.gout) v(xchannel.pzin) v(xchannel.csaout) v(in)
.endc
.end
