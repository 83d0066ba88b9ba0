Shaper testbench
.include spice/shaper.sp

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
iib vdd ib 5u
vref ref 0 {vdd-0.8}
rref ref vrefpz 10
vbl0 bl 0 0.8
rbl bl vbl 1k

* CR INPUT
* Negative steps of 0.7, 0.006, 0.05, 0.15, 0.3, 0.45 and 0.6 V, 40 us apart.
* The differentiator is built from rppd and cap_cmim so that its 0.96 us tracks the shaper over corners,
* as the gain stage's own CR does, then copied to in through 10 ohm.
vstep step 0 pwl(0 0 5u 0 5.02u -0.7 45u -0.7 45.02u -0.706 85u -0.706 85.02u -0.756
+ 125u -0.756 125.02u -0.906 165u -0.906 165.02u -1.206 205u -1.206 205.02u -1.656
+ 245u -1.656 245.02u -2.256) ac 0
xcd step cr cap_cmim w=45u l=45u
xrd1 cr rd1 0 rppd w=0.5u l=62u b=0
xrd2 rd1 rd2 0 rppd w=0.5u l=62u b=0
xrd3 rd2 rd3 0 rppd w=0.5u l=62u b=0
xrd4 rd3 rd4 0 rppd w=0.5u l=62u b=0
xrd5 rd4 rd5 0 rppd w=0.5u l=62u b=0
xrd6 rd5 rd6 0 rppd w=0.5u l=62u b=0
xrd7 rd6 rd7 0 rppd w=0.5u l=62u b=0
xrd8 rd7 rd8 0 rppd w=0.5u l=62u b=0
xrd9 rd8 rd9 0 rppd w=0.5u l=62u b=0
xrd10 rd9 ref 0 rppd w=0.5u l=62u b=0
ecopy drive ref cr ref 1
rdrive drive in 10

* DUT AND LOAD
xdut in out vrefpz vbl ib sum vr vrdiv vbuf vdd 0 shaper
cload out 0 1p
cgate out 0 50f

* LOOP PROBES
* AC current into each amplifier's non-inverting input, so T = h/(1-h) from the inverting input without breaking the loop
iprobe1 0 vr dc 0 ac 0
iprobe2 0 vrdiv dc 0 ac 0

.control
set numdgt=6

* OPERATING POINT
op
let offset_mv = 1000*(v(out)-v(vbl))
let supply_ua = -1e6*i(vdd)
let ivbl_ua = 1e6*i(vbl0)
let ivrefpz_ua = 1e6*(v(ref)-v(vrefpz))/10
let iin_ua = 1e6*(v(drive)-v(in))/10
let vr_v = v(vr)
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"
echo "ivbl_ua = $&ivbl_ua"
echo "ivrefpz_ua = $&ivrefpz_ua"
echo "iin_ua = $&iin_ua"
echo "vr_v = $&vr_v"

* OFFSET OVER VREFPZ
dc vref 2.0 3.1 0.02
let offset = abs(v(out)-v(vbl))
meas dc offset_worst max offset
let offset_worst_mv = 1000*offset_worst
echo "offset_worst_mv = $&offset_worst_mv"

* LOOP GAIN
alter @iprobe1[acmag] = 1
ac dec 40 100 100meg
let h1 = v(sum)/v(vr)
let t1 = h1/(1-h1)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac ugf_shaper when t1db=0 fall=last
meas ac ph_shaper find t1ph at=ugf_shaper
let pm_shaper_deg = 180+ph_shaper
let ugf_shaper_mhz = ugf_shaper/1e6
echo "ugf_shaper_mhz = $&ugf_shaper_mhz"
echo "pm_shaper_deg = $&pm_shaper_deg"
set pm_shaper = $&pm_shaper_deg
alter @iprobe1[acmag] = 0

alter @iprobe2[acmag] = 1
ac dec 40 100 100meg
let h2 = v(vbuf)/v(vrdiv)
let t2 = h2/(1-h2)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac ugf_buffer when t2db=0 fall=last
meas ac ph_buffer find t2ph at=ugf_buffer
let pm_buffer_deg = 180+ph_buffer
let ugf_buffer_mhz = ugf_buffer/1e6
let pm_deg = min(pm_buffer_deg, $pm_shaper)
echo "ugf_buffer_mhz = $&ugf_buffer_mhz"
echo "pm_buffer_deg = $&pm_buffer_deg"
echo "pm_deg = $&pm_deg"
alter @iprobe2[acmag] = 0

* NOISE
* The copy is cut so that in sits at vrefpz, without the bench's differentiator noise.
alter @ecopy[gain] = 0
alter @vstep[acmag] = 1
noise v(out) vstep dec 20 1k 10meg
let noise_uv = 1e6*onoise_total
echo "noise_uv = $&noise_uv"
alter @vstep[acmag] = 0
alter @ecopy[gain] = 1

* PULSES
tran 10n 285u 0 10n
meas tran base0 avg v(out) from=4u to=5u
meas tran max0 max v(out) from=5u to=25u
meas tran tmax0 max_at v(out) from=5u to=25u
meas tran min0 min v(out) from=10u to=44u
meas tran base1 avg v(out) from=44u to=45u
meas tran max1 max v(out) from=45u to=65u
meas tran base2 avg v(out) from=84u to=85u
meas tran max2 max v(out) from=85u to=105u
meas tran base3 avg v(out) from=124u to=125u
meas tran max3 max v(out) from=125u to=145u
meas tran base4 avg v(out) from=164u to=165u
meas tran max4 max v(out) from=165u to=185u
meas tran base5 avg v(out) from=204u to=205u
meas tran max5 max v(out) from=205u to=225u
meas tran base6 avg v(out) from=244u to=245u
meas tran max6 max v(out) from=245u to=265u
let peak_v = max0-base0
let tpeak_us = 1e6*(tmax0-5.01e-6)
let undershoot_pct = 100*max(0, base0-min0)/peak_v
echo "peak_v = $&peak_v"
echo "tpeak_us = $&tpeak_us"
echo "undershoot_pct = $&undershoot_pct"

* LINEARITY
compose amp values 0.7 0.006 0.05 0.15 0.3 0.45 0.6
let pk = amp*0
let pk[0] = max0-base0
let pk[1] = max1-base1
let pk[2] = max2-base2
let pk[3] = max3-base3
let pk[4] = max4-base4
let pk[5] = max5-base5
let pk[6] = max6-base6
let n = length(amp)
let sx = mean(amp)*n
let sy = mean(pk)*n
let sxx = mean(amp*amp)*n
let sxy = mean(amp*pk)*n
let slope = (n*sxy-sx*sy)/(n*sxx-sx*sx)
let icpt = (sy-slope*sx)/n
let resid = pk-(slope*amp+icpt)
let inl_pct = 100*vecmax(abs(resid))/vecmax(pk)
let gain = slope
echo "gain = $&gain"
echo "inl_pct = $&inl_pct"
print pk
.endc
.end
