Galdre channel, discriminator threshold for one mismatch sample
.include spice/channel.sp
.include benches/common_tester.inc
* baseline reference, ramped in the second run
vbl0 vbl0 0 pulse(0.8 0.8 0 1n 1n 1 2)
rbl vbl0 vbl 50

* threshold near 4 fC above the nominal baseline
vth0 vth0 0 1.0
rth vth0 vth 50
vlo0 vlo0 0 1.2
rlo vlo0 vinj_lo 50
vstrobe inj0 0 0
rstrobe inj0 inj 50

cdet in 0 3p
isignal in 0 pulse(0 1u 5u 1n 1n 9n 1)

xchannel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd 0 channel
cload out 0 1p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(hit) v(vbl) v(vddd)
* gain of this sample from one 10 fC pulse
tran 5n 12u
wrdata dispersion_pulse.txt v(out)
* Trip level: vbl is ramped slowly, so the whole baseline and the held output rise
* with it, and the discriminator trips where a pulse of the same height would.
alter @isignal[pulse] = [ 0 0 5u 1n 1n 9n 1 ]
alter @vbl0[pulse] = [ 0.9 1.1 2u 200u 1n 1 1 ]
tran 50n 200u
wrdata dispersion_ramp.txt v(out) v(hit) v(vbl) v(vddd)
.endc
.end
