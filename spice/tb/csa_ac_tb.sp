csa loop-gain testbench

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
xcsa in out out vgf nbias pbias vcas vdd 0 csa
xload out pz cpz
vpz pz 0 {vdd-0.65}

* OPEN-LOOP COPY
* A bench servo holds the output at the closed-loop level at DC, because an open-loop input
* would have to be set to a microvolt. Its large inductor and capacitor open it above 1 mHz.
vddb vddb 0 {vdd}
eerror error 0 outb out 1
lservo error servo 1e6
cservo servo 0 1e3
efollow follow 0 in 0 1
eservo inbias follow servo 0 1
vinb inb inbias dc 0 ac 1
xopen inb outb outb vgf nbias pbias vcas vddb 0 csa
xloadb outb pz cpz

* RETURN COPIES, DETECTOR AND TEST MODE
* Their outputs are forced by the open-loop copy, so the input of each one returns the loop gain.
* Each input is tied to the closed-loop input through a large inductor, because a floating
* input node made the op fail.
vddr vddr 0 {vdd}
ed outd 0 outb 0 1
xdet ind outd outd vgf nbias pbias vcas vddr 0 csa
cdetd ind 0 3.05p
ldet ind in 1e9
et outt 0 outb 0 1
xtest int outt outt vgf nbias pbias vcas vddr 0 csa
ctest int 0 0.1p
ltest int in 1e9

.control
op
let offset = v(outb) - v(out)
echo "open_copy_offset_v = $&offset"

ac dec 20 1 1g
let lgd = -v(ind)/v(inb)
let lgt = -v(int)/v(inb)
let lgddb = db(lgd)
let lgtdb = db(lgt)
let lgdph = 180/pi*cph(lgd)
let lgtph = 180/pi*cph(lgt)
let aol = db(v(outb)/v(inb))
meas ac aol_db find aol at=10
meas ac ugf_det when lgddb=0 fall=last
meas ac ph_det find lgdph when lgddb=0 fall=last
meas ac ugf_test when lgtdb=0 fall=last
meas ac ph_test find lgtph when lgtdb=0 fall=last
let pmd = 180 + ph_det - 360*floor((ph_det + 180)/360)
let pmt = 180 + ph_test - 360*floor((ph_test + 180)/360)
let ugfd = ugf_det/1e6
let ugft = ugf_test/1e6
echo "aol_db = $&aol_db"
echo "pm_det_deg = $&pmd"
echo "pm_test_deg = $&pmt"
echo "ugf_det_mhz = $&ugfd"
echo "ugf_test_mhz = $&ugft"
.endc

.end
