Galdre front end, charge gain from the detector input to the gain-stage output
.include spice/channel.sp
.include spice/bias.sp
.include spice/shaper.sp
.include spice/blh.sp
.include spice/discriminator.sp
.include spice/injection.sp
.include benches/common_tester.inc
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50
vth0 vth0 0 2.5
rth vth0 vth 50
vlo0 vlo0 0 1.2
rlo vlo0 vinj_lo 50
vstrobe inj0 0 0
rstrobe inj0 inj 50

* DETECTOR, 3 PF AND A 10 FC CHARGE AT 5 US
cdet in 0 3p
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
save v(xchannel.gout)
tran 10n 8u
meas tran base avg v(xchannel.gout) from=3u to=4.95u
meas tran low min v(xchannel.gout) from=5u to=7u
let fe_gain_mv_fc = (base - low)*1000/10
echo "fe_gain_mv_fc = $&fe_gain_mv_fc"
.endc
.end
