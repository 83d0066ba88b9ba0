Galdre function, three tester steps through the injection capacitor
.include spice/channel.sp
.include benches/common_tester.inc
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50
* threshold near 4 fC above the baseline
vth0 vth0 0 1.0
rth vth0 vth 50
* vinj_lo is moved only while inj is low: 10 fC, 1 fC, 10 fC
vlo0 vlo0 0 pwl(0 1.2 40u 1.2 40.1u 1.38 80u 1.38 80.1u 1.2)
rlo vlo0 vinj_lo 50
* strobes 10 us high every 40 us, so each return edge settles before the next step
vstrobe inj0 0 pulse(0 {vddd} 5u 5n 5n 10u 40u)
rstrobe inj0 inj 50

* TEST MODE, NO DETECTOR
.include benches/nodeset.inc
xchannel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd 0 channel
cload out 0 1p

.control
* A failed Newton solution falls back to a 50 ms transient with all sources on, which
* settles the millisecond filters and the holder (the start-up limit is 50 ms). The design
* notes keep the other fallbacks tried ("DC operating points after the changes").
optran 1 1 1 10u 50m 0
echo "galdre: long transient operating point"
save v(out) v(hit) v(vddd)
tran 20n 125u 0 50n
set wr_vecnames
set wr_singlescale
wrdata function.txt v(out) v(hit) v(vddd)
.endc
.end
