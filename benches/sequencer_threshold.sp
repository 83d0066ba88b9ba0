Galdre sequencer, noiseless trip level of the channel model for one injection

* TESTER
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
iiref vdd iref 5u
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50
vhi0 vhi0 0 1.4
rhi vhi0 vinj_hi 50
vlo0 vlo0 0 {1.4-step}
rlo vlo0 vinj_lo 50
vth0 vth0 0 {vth_level}
rth vth0 vth 50
cdet in 0 3p
ileakage in 0 20p
vinj inj0 0 pulse(0 {vddd} 5u 5n 5n {strobe_high} 1)
rinj inj0 inj 50

.include channel_instance.sp
cload out 0 1p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(hit) v(vddd)
tran 20n 12u
wrdata threshold.txt v(out) v(hit) v(vddd)
.endc
.end
