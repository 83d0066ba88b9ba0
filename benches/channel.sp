Galdre channel, gain and peaking time at the detector input
.include spice/channel.sp
.include benches/common_tester.inc
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50
.param ileak=0

* threshold out of the way, injection idle
vth0 vth0 0 2.5
rth vth0 vth 50
vlo0 vlo0 0 1.2
rlo vlo0 vinj_lo 50
vstrobe inj0 0 0
rstrobe inj0 inj 50

* DETECTOR, 3 PF WITH LEAKAGE AND A 10 FC CHARGE AT 5 US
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
save v(out)
tran 20n 20u
set wr_vecnames
set wr_singlescale
wrdata channel.txt v(out)
.endc
.end
