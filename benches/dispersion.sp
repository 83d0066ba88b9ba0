Galdre channel, discriminator threshold for one mismatch sample
.include spice/channel.sp
.include benches/common_tester.inc
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50
vlo0 vlo0 0 1.2
rlo vlo0 vinj_lo 50
vstrobe inj0 0 0
rstrobe inj0 inj 50

* Threshold: above the baseline for the gain pulse, then falling slowly through the held
* baseline. A pulse from that baseline fires at the same distance above vth, so the
* threshold charge for a set vth is (vth - trip level)/gain. One transient keeps the
* deck to a single operating point.
vth0 vth0 0 pwl(0 0.85 20u 0.85 70u 0.75)
rth vth0 vth 50

* 10 fC at 5 us for the gain of this sample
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
set wr_vecnames
set wr_singlescale
save v(out) v(hit) v(vth) v(vddd)
tran 20n 70u 0 50n
wrdata dispersion.txt v(out) v(hit) v(vth) v(vddd)
.endc
.end
