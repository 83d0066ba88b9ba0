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
* strobe at 20 us, after the detector has been disconnected
vstrobe inj0 0 pulse(0 {vddd} 20u 5n 5n 20u 100u)
rstrobe inj0 inj 50

* Cinj at this corner, carried as a voltage in fF
vcinj cinjff 0 {(cap_carea*5.72*5.72 + 40e-18*4*5.72)*1e15}
rcinj cinjff 0 1meg

* DETECTOR
* 10 fC at 5 us with the detector attached, then a bench switch opens at 14 us, with
* the input held at its DC level, so the strobe at 20 us sees the channel without it.
* One transient keeps the deck to a single operating point.
cdet ndet 0 3p
sdet in ndet detctl 0 detswitch
vdetctl detctl 0 pwl(0 1 14u 1 14.1u 0)
.model detswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e16)
isignal in 0 pulse(0 1u 5u 1n 1n 9n 1)

.include benches/nodeset.inc
xchannel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd 0 channel
cload out 0 1p
* A shunt of 100 TOhm from every node instead of the sign-off's 1000 TOhm: with it one
* mismatch sample at slow (sample 6), which powers up and settles normally from a supply
* ramp, finds its DC solution by gmin stepping, where with 1000 TOhm Newton, gmin and source
* stepping and the transient fallback all failed. It puts 22 to 30 fA on the CSA input,
* 0.15% of the 20 pA leakage, on both sides of a gain ratio that leakage does not enter.
.option rshunt=1e14

.control
* A failed Newton solution falls back to a 50 ms transient with all sources on, which
* settles the millisecond filters and the holder (the start-up limit is 50 ms). The design
* notes keep the other fallbacks tried ("DC operating points after the changes").
optran 1 1 1 10u 50m 0
echo "galdre: long transient operating point"
set wr_vecnames
set wr_singlescale
save v(out) v(cinjff) v(vinj_hi) v(vinj_lo)
tran 40n 28u
wrdata testmode.txt v(out) v(cinjff) v(vinj_hi) v(vinj_lo)
.endc
.end
