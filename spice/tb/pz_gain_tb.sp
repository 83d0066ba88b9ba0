Pole-zero and gain stage testbench
.include spice/pz_gain.sp

vsup vdd 0 {vdd}
ibias vdd ib 5u

* CSA output as a driven source at the input level, with a 10 mV step at 1 us
ecsa csa0 0 vrefpz 0 1
vstep csaout csab pulse(0 10m 1u 5n 5n 20u 40u)
rsrc csa0 csab 50
* Mf unit at Vsg = 0.4 V, about 2 pA at tt
evgf vgf 0 vrefpz 0 1 
vgfo vgf0 vgf 0.4
rgf vgf0 vgfin 1k

* the reference input is tied to vrefpz here; its filter is part of the bias block
xdut csaout pzin gout gfb vrefpz vrefpz vgfin ib vdd 0 pz_gain

* break point of the gain loop for Middlebrook's double injection
vloop gfb gout dc 0 ac 0
iloop 0 gout dc 0 ac 0

* shaper input as load: R1 to its virtual ground
rload gout vr 45k
vr vr 0 2.2
cwire gout 0 50f

.control
op
let vref = v(vrefpz)
let vpz = v(pzin)
let vout = v(gout)
let idd = -i(vsup)
let pzoff = (vpz - vref)*1000
let goff = (vout - vref)*1000
let iddua = idd*1e6
echo "pz_vrefpz = $&vref"
echo "pz_pzin_offset_mv = $&pzoff"
echo "pz_gout_offset_mv = $&goff"
echo "pz_idd_ua = $&iddua"

alter vloop acmag=1
alter iloop acmag=0
ac dec 20 10 1g
let vx = v(gout)
let vy = v(gfb)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 10 1g
let iy = -i(vloop)
let tv = -ac1.vx/ac1.vy
let ti = (1 - iy)/iy
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac gain_dc find tdb at=100
meas ac f_unity when tdb=0
meas ac ph_unity find tph when tdb=0
echo "pz_loop_gain_db = $&gain_dc"
let fu = f_unity/1e6
let pm = 180 + ph_unity
echo "pz_unity_mhz = $&fu"
echo "pz_phase_margin_deg = $&pm"

tran 2n 8u
meas tran gbase find v(gout) at=0.9u
meas tran gmin min v(gout) from=1u to=2u
let step = gbase - gmin
meas tran g1 find v(gout) at=1.5u
meas tran g3 find v(gout) at=2.5u
let tau = 1u/ln((gbase-g1)/(gbase-g3))
let stepmv = step*1000
let tauus = tau*1e6
echo "pz_step_mv = $&stepmv"
echo "pz_tau_us = $&tauus"
.endc
.end
