Galdre model agreement, detector pulses at five charges
.include benches/common_tester.inc
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50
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

* CHANNEL UNDER TEST, TRANSISTORS OR MODEL
.include channel_instance.sp
cload out 0 1p

.control
optran 1 1 1 10u 50m 0
echo "galdre: long transient operating point"
set wr_vecnames
set wr_singlescale
save v(out)
* charges in fC; each pulse is 10 ns long, so the current in uA is charge/10
foreach charge 1 5 10 20 28
  let amp = $charge*1e-7
  alter @isignal[pulse] = [ 0 $&amp 5u 1n 1n 9n 1 ]
  tran 20n 12u
  wrdata pulse_$charge v(out)
end
.endc
.end
