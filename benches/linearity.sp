Galdre channel, linearity from 0.25 to 28 fC at the detector input
.include spice/channel.sp
.include benches/common_tester.inc
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50
* worst case for the CSA headroom
.param ileak=2e-11

vth0 vth0 0 2.5
rth vth0 vth 50
vlo0 vlo0 0 1.2
rlo vlo0 vinj_lo 50
vstrobe inj0 0 0
rstrobe inj0 inj 50

cdet in 0 3p
ileakage in 0 {ileak}
isignal in 0 pulse(0 1u 5u 1n 1n 9n 1)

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
save v(out) v(xchannel.csaout) v(in)
* charges in fC; each pulse is 10 ns long, so the current in uA is charge/10
foreach charge 0.25 0.5 1 2 4 7 10 14 20 28
  let amp = $charge*1e-7
  alter @isignal[pulse] = [ 0 $&amp 5u 1n 1n 9n 1 ]
  tran 20n 12u
  wrdata linearity_$charge v(out) v(xchannel.csaout) v(in)
end
.endc
.end
