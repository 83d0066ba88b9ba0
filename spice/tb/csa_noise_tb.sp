csa noise testbench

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
* The bias block sets vgf from the CSA input level, which the front end's replica gives
* in the channel; here a bench source copies the input node.
evrefpz vrefpz 0 in 0 1
xbias iref pdiode vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vddbias 0 bias
rbgain ibgain 0 100k
rbshp ibshaper 0 100k
rbdisc ibdisc 0 100k
rbblh ibblh 0 100k
rbinj ibinj 0 100k

* DETECTOR AND CHANNEL UNDER TEST
cdet in 0 3p
cpar in 0 0.05p
ileak in 0 dc 0
isig in 0 dc 0 ac 1
xcsa in out out vgf nbias pbias vcas vdd 0 csa
xload out pz cpz
vpz pz 0 {vdd-0.65}

* KLU breaks .noise, so this deck keeps the default solver.
.control
op
let cgg1 = @n.xcsa.xm1.nsg13_hv_pmos[cgg]
let ctot = 3.05e-12 + cgg1 + 221.6e-15
set ctot = "$&ctot"
noise v(out) isig dec 40 10 100meg
setplot noise1
let f = frequency
let w = 2*pi*f
let en = inoise_spectrum/(w*$ctot)
* the sweep has 40 points a decade from 10 Hz
let en1k = en[80]
let en10k = en[120]
let en100k = en[160]

* ENC WITH CR-RC2, 2 US PEAKING
let tau = 1e-6
let h2 = (w*tau)^2/(1+(w*tau)^2)^3
let q2 = (inoise_spectrum/w)^2*h2
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let strip = 0.5*(q2[1,n-1] + q2[0,n-2])*df
let area = mean(strip)*length(strip)
let enc = sqrt(area)/(2*exp(-2))/1.602e-19
let e1 = en1k*1e9
let e10 = en10k*1e9
let e100 = en100k*1e9
echo "en_1khz_nv = $&e1"
echo "en_10khz_nv = $&e10"
echo "en_100khz_nv = $&e100"
echo "enc_e = $&enc"
.endc

.end
