Galdre shaper leaf, peak of out over a gain-stage-like step
.include spice/shaper.sp
.include spice/discriminator.sp

* SUPPLIES, BIAS AND REFERENCES
vsup vdd 0 {vdd}
vlogic vddd 0 {vddd}
iib vdd ib 5u          ; the bias block's ibshaper mirror
iibdisc vdd ibdisc 2u  ; and its ibdisc mirror
vref0 ref 0 {vdd-0.8}
rref ref vrefpz 50
vbl0 bl0 0 0.8
rbl bl0 vbl 50
vth0 vth0 0 2.5        ; above the pulse, so the latch stays low
rth vth0 vth 50

* GAIN-STAGE-LIKE INPUT
* A 0.25 V negative step, about 10 fC at the front end's gain, through a CR of rppd and
* cap_cmim whose 0.96 us tracks the shaper over corners, copied to in through 10 ohm.
vstep step 0 pwl(0 0 5u 0 5.02u -0.25)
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

* SHAPER WITH ITS NEXT STAGE
xdut in out vrefpz vbl ib sum vr vrdiv vbuf vdd 0 shaper
xdisc out vth hit ibdisc vdd vddd 0 discriminator
cload out 0 1p
cwire out 0 60f        ; the channel's estimated wire of out
chit hit 0 20f
.nodeset v(vr)={0.8+0.88*(vdd-1.5)} v(vbuf)={0.8+0.88*(vdd-1.5)}

.control
save v(out) v(in) v(vr)
tran 10n 16u 0 10n
meas tran base avg v(out) from=4u to=5u
meas tran top max v(out) from=5u to=16u
meas tran tpeak max_at v(out) from=5u to=16u
let peak_gain = (top - base)/0.25
let peak_time_us = 1e6*(tpeak - 5.01e-6)
let baseline_mv = 1000*(base - 0.8)
echo "baseline_mv = $&baseline_mv"
echo "peak_time_us = $&peak_time_us"
echo "peak_gain = $&peak_gain"
.endc
.end
