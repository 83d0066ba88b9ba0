discriminator testbench

.include spice/discriminator.sp

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vblock vdd vdd_block 0
ibias vdd ib 2u

* THRESHOLD
vthreshold vth_set 0 1.0
rthreshold vth_set vth 1k

* STIMULUS
vselect select 0 1
vamplitude amplitude 0 0.22
vslow slow 0 pwl(0 -15m 5u -15m 65u 15m 75u 15m 135u -15m 140u -15m)
vfast fast 0 pwl(0 -50m 2u -50m 4u 50m 6u 50m 8u -50m 10u -50m)
bshape shape 0 v = time > 2u ? pwr((time - 2u) / 1u, 2) / 4 * exp(2 - (time - 2u) / 1u) : 0

* SHAPER NOISE
* White noise of 12.6 mV in 10 ns steps, low-passed at 200 kHz, gives about
* 1 mV rms at inp, close to the shaper output noise.
vnoise noise_raw 0 trnoise(12.6m 10n 0 0)
rnoise noise_raw noise 10k
cnoise noise 0 80p

* INPUT DRIVE
bdrive drive 0 v = v(select) < 1.5 ? v(vth_set) + v(slow)
+ : v(select) < 2.5 ? v(vth_set) + v(fast)
+ : v(select) < 3.5 ? 0.8 + v(amplitude) * v(shape)
+ : v(select) < 4.5 ? 0.8 + v(amplitude) * v(shape) + v(noise)
+ : v(vth_set) + v(amplitude)
vac drive drive_ac dc 0 ac 1
rsource drive_ac inp 1k

* DEVICE UNDER TEST
xdut inp vth hit ib vdd_block vddd 0 discriminator
cload hit 0 20f

.control
save v(inp) v(vth) v(hit) v(vddd) i(vsupply) i(vblock) i(vlogic) i(vac)
op
let half = v(vddd) / 2
set half = "$&half"

* INPUT CAPACITANCE
alter vthreshold dc = 1.0
set states = ( 5 3 5 )
set offsets = ( -0.015 0 0.015 )
set tags = ( near idle high )
set k = 1
repeat 3
  alter vselect dc = $states[$k]
  alter vamplitude dc = $offsets[$k]
  ac lin 1 100k 100k
  let cin = abs(imag(i(vac))) / (2 * pi * 100e3) * 1e15
  echo "cin_ff_$tags[$k] = $&cin"
  let next = $k + 1
  set k = "$&next"
end

* TRIP LEVELS
set levels = ( 0.82 1.0 2.0 2.2 )
set tags = ( vth820 vth1000 vth2000 vth2200 )
set k = 1
repeat 4
  set level = $levels[$k]
  set tag = $tags[$k]
  alter vthreshold dc = $level
  alter vselect dc = 1
  tran 10n 140u 0 20n
  let rise = -1
  let fall = -1
  meas tran rise find v(inp) when v(hit)=$half rise=1
  meas tran fall find v(inp) when v(hit)=$half fall=1
  let rise_mv = (rise - $level) * 1000
  let fall_mv = (fall - $level) * 1000
  let hyst_mv = rise_mv - fall_mv
  let high = v(hit) gt $half
  let count = length(high)
  let step = high[1,count-1] - high[0,count-2]
  let edges = mean(abs(step)) * (count - 1)
  echo "trip_rise_$tag = $&rise"
  echo "trip_fall_$tag = $&fall"
  echo "offset_rise_mv_$tag = $&rise_mv"
  echo "offset_fall_mv_$tag = $&fall_mv"
  echo "hysteresis_mv_$tag = $&hyst_mv"
  echo "ramp_edges_$tag = $&edges"
  if $k = 2
    let idd_low = -1
    let idd_high = -1
    let iddd_low = -1
    let iddd_high = -1
    meas tran idd_low avg i(vblock) from=1u to=5u
    meas tran idd_high avg i(vblock) from=70u to=74u
    meas tran iddd_low avg i(vlogic) from=1u to=5u
    meas tran iddd_high avg i(vlogic) from=70u to=74u
    let idd_low_ua = idd_low * 1e6
    let idd_high_ua = idd_high * 1e6
    let iddd_low_na = -iddd_low * 1e9
    let iddd_high_na = -iddd_high * 1e9
    let idd_total_ua = (idd_low_ua + idd_high_ua + abs(idd_low_ua - idd_high_ua)) / 2 + 2
    echo "idd_low_ua = $&idd_low_ua"
    echo "idd_high_ua = $&idd_high_ua"
    echo "idd_total_ua = $&idd_total_ua"
    echo "iddd_low_na = $&iddd_low_na"
    echo "iddd_high_na = $&iddd_high_na"
  end
  let next = $k + 1
  set k = "$&next"
end

* DELAY
alter vthreshold dc = 1.0
alter vselect dc = 2
tran 1n 10u 0 2n
let cross_rise = -1
let cross_fall = -1
let hit_rise = -1
let hit_fall = -1
meas tran cross_rise when v(inp)=1.01 rise=1
meas tran cross_fall when v(inp)=0.99 fall=1
meas tran hit_rise when v(hit)=$half rise=1
meas tran hit_fall when v(hit)=$half fall=1
let delay_rise_ns = (hit_rise - cross_rise) * 1e9
let delay_fall_ns = (hit_fall - cross_fall) * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* SHAPED PULSES
set amplitudes = ( 0.22 0.195 0.22 )
set selections = ( 3 3 4 )
set tags = ( above below noisy )
set k = 1
repeat 3
  alter vamplitude dc = $amplitudes[$k]
  alter vselect dc = $selections[$k]
  tran 5n 14u 0 10n
  let high = v(hit) gt $half
  let count = length(high)
  let step = high[1,count-1] - high[0,count-2]
  let edges = mean(abs(step)) * (count - 1)
  let hits = mean(step gt 0) * (count - 1)
  let peak = vecmax(v(inp))
  echo "pulse_peak_$tags[$k] = $&peak"
  echo "pulse_edges_$tags[$k] = $&edges"
  echo "pulse_hits_$tags[$k] = $&hits"
  let next = $k + 1
  set k = "$&next"
end
.endc

.end
