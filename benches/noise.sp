Galdre channel, equivalent noise charge with 3 pF and 20 pA
.include spice/channel.sp
.include benches/common_tester.inc
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50
.option sparse
.param ileak=2e-11

vth0 vth0 0 2.5
rth vth0 vth 50
vlo0 vlo0 0 1.2
rlo vlo0 vinj_lo 50
vstrobe inj0 0 0
rstrobe inj0 inj 50

* DETECTOR
* ngspice current sources are silent, so the shot noise 2qI of the leakage comes from a
* resistor held at 27 C whose thermal noise 4kT/R equals it. The 1 F capacitor keeps
* its DC current at zero.
cdet in 0 3p
ileakage in 0 {ileak}
rshot in nshot {2*1.380649e-23*300.15/(1.602176634e-19*ileak)} temp=27
cshot nshot 0 1
isignal in 0 pulse(0 1u 5u 1n 1n 9n 1) ac 1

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
noise v(out) isignal dec 20 10 100meg
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
* per-device integrated output noise, rms volts, for the contributor table
noise v(out) isignal dec 20 10 100meg 1000
setplot noise4
print all > noise_contrib.txt
save v(out)
tran 20n 15u
wrdata noise_pulse.txt v(out)
.endc
.end
