csa testbench

.include spice/csa.sp
.include spice/bias.sp

* GAIN STAGE LOAD
.subckt cpz top bottom
xc1 top bottom cap_cmim w=12.1u l=12.1u
xc2 top bottom cap_cmim w=12.1u l=12.1u
xc3 top bottom cap_cmim w=12.1u l=12.1u
xc4 top bottom cap_cmim w=12.1u l=12.1u
xc5 top bottom cap_cmim w=12.1u l=12.1u
xc6 top bottom cap_cmim w=12.1u l=12.1u
xc7 top bottom cap_cmim w=12.1u l=12.1u
xc8 top bottom cap_cmim w=12.1u l=12.1u
xc9 top bottom cap_cmim w=12.1u l=12.1u
xc10 top bottom cap_cmim w=12.1u l=12.1u
xc11 top bottom cap_cmim w=12.1u l=12.1u
xc12 top bottom cap_cmim w=12.1u l=12.1u
xc13 top bottom cap_cmim w=12.1u l=12.1u
xc14 top bottom cap_cmim w=12.1u l=12.1u
xc15 top bottom cap_cmim w=12.1u l=12.1u
xc16 top bottom cap_cmim w=12.1u l=12.1u
xc17 top bottom cap_cmim w=12.1u l=12.1u
xc18 top bottom cap_cmim w=12.1u l=12.1u
xc19 top bottom cap_cmim w=12.1u l=12.1u
xc20 top bottom cap_cmim w=12.1u l=12.1u
cwire top 0 50f
.ends

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
* The CSA's gate lines come from the bias block, on a supply of their own so that
* the supply current printed is the CSA's.
vbsup vddbias 0 {vdd}
iiref vddbias iref 5u
vrefpz vrefpz 0 {vdd-0.65}
xbias iref pdiode vrefpz vreff vgfb nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vddbias 0 bias
rbgain ibgain 0 100k
rbshp ibshaper 0 100k
rbdisc ibdisc 0 100k
rbblh ibblh 0 100k
rbinj ibinj 0 100k
vgf vgf 0 2.2

* DETECTOR AND CHANNEL UNDER TEST
cdet in 0 3p
cpar in 0 0.05p
ileak in 0 dc 0
* 1 fC at 1 us and 28 fC at 2 us, 10 ns each
isig in 0 dc 0 ac 1 pwl(0 0 1u 0 1.002u 0.1u 1.010u 0.1u 1.012u 0 2u 0 2.002u 2.8u 2.010u 2.8u 2.012u 0)
xcsa in out out vgf nbias pbias vcas vdd 0 csa
xload out pz cpz
vpz pz 0 2.6

* RESET TRANSISTOR REPLICA FOR THE VGF SWEEP
* vgf is set so that Mf, saturated at the input level, carries 2 pA.
vfs fs 0 2.6
vfd fd 0 2.3
vfg fg 0 2.2
xmfr fd fg fs fs sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
save all

* VGF SWEEP
op
let vin0 = v(in)
let vdrain = vin0 - 0.3
set vin0 = "$&vin0"
set vdrain = "$&vdrain"
alter vfs dc = $vin0
alter vfd dc = $vdrain
let vstart = vin0 - 0.6
let vstop = vin0 - 0.1
dc vfg $&vstart $&vstop 1m
meas dc vgfset when i(vfd)=2p
set vgfset = "$&vgfset"
alter vgf dc = $vgfset
alter vpz dc = $vin0

* WORKING POINT, NO LEAKAGE
op
let vin = v(in)
let vout = v(out)
let vsgf = v(out) - v(vgf)
let isup = -i(vdd)
let vdsat = @n.xcsa.xml.nsg13_hv_pmos[vdss]
let room = {vdd} - abs(vdsat) - v(in)
let iin = @n.xcsa.xm1.nsg13_hv_pmos[ids]
let gm1 = @n.xcsa.xm1.nsg13_hv_pmos[gm]
let cgg1 = @n.xcsa.xm1.nsg13_hv_pmos[cgg]
echo "vgf_v = $vgfset"
echo "in_dc_v = $&vin"
echo "out_dc_v = $&vout"
echo "vsg_mf_v = $&vsgf"
echo "supply_ua = $&isup"
echo "room_v = $&room"
echo "vdsat_load_v = $&vdsat"
echo "m1_id_ua = $&iin"
echo "m1_gm_ms = $&gm1"
echo "m1_cgg_pf = $&cgg1"

* CLOSED-LOOP BANDWIDTH
ac dec 20 1k 1g
let zdb = db(v(out)*frequency)
meas ac z0 find zdb at=1e4
let z3 = z0 - 3
meas ac f3db when zdb=z3 from=1e5
let tau = 1e9/(2*pi*f3db)
echo "tau_ns = $&tau"

* CHARGE STEPS, NO LEAKAGE
tran 0.5n 3u 0 2n
meas tran b1 find v(out) at=0.99u
meas tran a1 find v(out) at=1.25u
meas tran b28 find v(out) at=1.99u
meas tran a28 find v(out) at=2.25u
let s1 = (a1 - b1)*1000
let s28 = (a28 - b28)*1000
let g1 = s1
let g28 = s28/28
let lin = 100*(g28/g1 - 1)
let v10 = b1 + 0.1*(a1-b1)
let v90 = b1 + 0.9*(a1-b1)
meas tran t10 when v(out)=$&v10 rise=1
meas tran t90 when v(out)=$&v90 rise=1
let trise = (t90 - t10)*1e9
echo "step_1fc_mv = $&s1"
echo "step_28fc_mv = $&s28"
echo "gain_1fc_mv_fc = $&g1"
echo "gain_28fc_mv_fc = $&g28"
echo "gain_error_28fc_pct = $&lin"
echo "rise_10_90_ns = $&trise"

* 20 PA LEAKAGE
alter ileak dc = 20p
op
let vout20 = v(out)
let vsgf20 = v(out) - v(vgf)
echo "out_dc_20pa_v = $&vout20"
echo "vsg_mf_20pa_v = $&vsgf20"
tran 0.5n 3u 0 2n
meas tran b1 find v(out) at=0.99u
meas tran a1 find v(out) at=1.25u
meas tran b28 find v(out) at=1.99u
meas tran a28 find v(out) at=2.25u
let g1 = (a1 - b1)*1000
let g28 = (a28 - b28)*1000/28
let lin = 100*(g28/g1 - 1)
echo "gain_1fc_20pa_mv_fc = $&g1"
echo "gain_28fc_20pa_mv_fc = $&g28"
echo "gain_error_28fc_20pa_pct = $&lin"
.endc

.end
