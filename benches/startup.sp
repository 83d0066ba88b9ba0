Galdre channel, start-up from a 10 us supply ramp
.include spice/channel.sp

* SUPPLIES AND TESTER LEVELS RAMP TOGETHER
vsup vdd 0 pwl(0 0 10u {vdd})
vsupd vddd 0 pwl(0 0 10u {vddd})
iiref vdd iref 5u
vbl0 vbl0 0 pwl(0 0 10u 0.8)
rbl vbl0 vbl 50
vth0 vth0 0 pwl(0 0 10u 2.5)
rth vth0 vth 50
vhi0 vhi0 0 pwl(0 0 10u 1.4)
rhi vhi0 vinj_hi 50
vlo0 vlo0 0 pwl(0 0 10u 1.2)
rlo vlo0 vinj_lo 50
vstrobe inj0 0 0
rstrobe inj0 inj 50

* detector attached, no leakage
cdet in 0 3p

xchannel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd 0 channel
cload out 0 1p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vbl)
* Loose step after the ramp: the holder and the reset settle over milliseconds, and a
* ceiling of 10 us gave the same settling time as 2 us within 1 us at tt, in a third of the
* CPU time. The run stops at 30 ms, so a channel that has not settled by then gives no
* figure at all.
tran 1u 30m 0 10u uic
wrdata startup.txt v(out) v(vbl)
.endc
.end
