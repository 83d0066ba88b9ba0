Galdre channel, test-mode gain against the detector-input gain
.include spice/channel.sp
.include benches/common_tester.inc
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50

vth0 vth0 0 2.5
rth vth0 vth 50
* a 200 mV step, 10 fC on the nominal capacitor
vlo0 vlo0 0 1.2
rlo vlo0 vinj_lo 50
* the strobe is scheduled out of the first run and moved to 5 us for the second
.param strobe_delay=1
vstrobe inj0 0 pulse(0 {vddd} {strobe_delay} 5n 5n 20u 100u)
rstrobe inj0 inj 50

* Cinj at this corner, carried as a voltage in fF
vcinj cinjff 0 {(cap_carea*5.72*5.72 + 40e-18*4*5.72)*1e15}
rcinj cinjff 0 1meg

cdet in 0 3p
isignal in 0 pulse(0 0 5u 1n 1n 9n 1)

xchannel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd 0 channel
cload out 0 1p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(cinjff) v(vinj_hi) v(vinj_lo)
* detector attached, 10 fC from the detector
alter @isignal[pulse] = [ 0 1u 5u 1n 1n 9n 1 ]
tran 5n 12u
wrdata testmode_detector.txt v(out) v(cinjff)
* no detector, the same nominal charge through the injection capacitor
alterparam strobe_delay = 5u
reset
alter cdet c = 1e-18
alter @isignal[pulse] = [ 0 0 5u 1n 1n 9n 1 ]
tran 5n 12u
wrdata testmode_injection.txt v(out) v(cinjff) v(vinj_hi) v(vinj_lo)
.endc
.end
