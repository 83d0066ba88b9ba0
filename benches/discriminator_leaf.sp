Galdre discriminator, hysteresis on a slow ramp at the channel's threshold level

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
ibias vdd ib 2u

* THRESHOLD FROM THE TESTER
vthreshold vth0 0 1.0
rthreshold vth0 vth 50

* SHAPER OUTPUT
* Up and down through vth at 0.5 mV/us, slow against the 0.1 to 0.3 us delay of the
* comparator, so that the two trip levels are read to about 0.1 mV.
vramp out0 0 pwl(0 0.98 5u 0.98 85u 1.02 95u 1.02 175u 0.98 180u 0.98)
rshaper out0 inp 1k
cout inp 0 1p

xdut inp vth hit ib vdd vddd 0 discriminator
chit hit 0 20f

.control
save v(inp) v(vth) v(hit) v(vddd)
tran 10n 180u 0 20n
let half = mean(v(vddd)) / 2
let rise = -1
let fall = -1
meas tran rise find v(inp) when v(hit)=half rise=1
meas tran fall find v(inp) when v(hit)=half fall=1
let level = mean(v(vth))
let trip_rise_mv = (rise - level) * 1000
let trip_fall_mv = (fall - level) * 1000
let hysteresis_mv = trip_rise_mv - trip_fall_mv
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
