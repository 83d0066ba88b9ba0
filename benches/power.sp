Galdre channel, idle power from all supplies
.include spice/channel.sp
.include benches/common_tester.inc
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50

vth0 vth0 0 1.0
rth vth0 vth 50
vlo0 vlo0 0 1.2
rlo vlo0 vinj_lo 50
vstrobe inj0 0 0
rstrobe inj0 inj 50
cdet in 0 3p

.include benches/nodeset.inc
xchannel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd 0 channel
cload out 0 1p

.control
* A failed Newton solution falls back to a 50 ms transient with all sources on, which
* settles the millisecond filters and the holder (the start-up limit is 50 ms). The design
* notes keep the other fallbacks tried ("DC operating points after the changes").
optran 1 1 1 10u 50m 0
echo "galdre: long transient operating point"
save i(vsup) i(vsupd) v(vdd) v(vddd) v(iref)
tran 50n 10u
* the reference current is delivered at the iref pin voltage
let supply_power = -i(vsup)*v(vdd) - i(vsupd)*v(vddd) + 5u*v(iref)
meas tran idd avg i(vsup) from=5u to=10u
meas tran iddd avg i(vsupd) from=5u to=10u
meas tran pavg avg supply_power from=5u to=10u
let power = pavg*1000
let iddua = -idd*1e6
let idddua = -iddd*1e6
echo "idd_ua = $&iddua"
echo "iddd_ua = $&idddua"
echo "power_mw = $&power"
.endc
.end
