Galdre bias block, block currents against iref
.include spice/bias.sp

vsup vdd 0 {vdd}

* REFERENCE CURRENT AND REPLICA LEVEL
* iref comes from an off-chip source of finite output resistance, and vrefpz from the
* replica in the front end with its 5 kOhm output resistance.
iiref vdd iref 5u
riref vdd iref 1g
vref0 vref0 0 {vdd-0.8}
rref vref0 vrefpz 5k

xdut iref pdiode vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vdd 0 bias

* BLOCK LOADS
* Each line ends in a diode-connected sg13_hv_nmos, one 2u/4u unit per microampere, as at the
* bias input of the block that it feeds. A 0 V source in series reads the current.
vmgain ibgain lgain 0
xlgain lgain lgain 0 0 sg13_hv_nmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
vmshp ibshaper lshp 0
xlshp lshp lshp 0 0 sg13_hv_nmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
vmdisc ibdisc ldisc 0
xldisc ldisc ldisc 0 0 sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
vmblh ibblh lblh 0
xlblh lblh lblh 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vminj ibinj linj 0
xlinj linj linj 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the CSA's gate lines and vgf see only gates and the estimated wire loads
cnbias nbias 0 30f
cpbias pbias 0 30f
cvcas vcas 0 30f
cvreff vreff 0 40f
cvgf vgf 0 40f

.control
op
let iin = 5e-6
let egain = abs(i(vmgain)/iin - 1)
let eshp = abs(i(vmshp)/iin - 1)
let edisc = abs(i(vmdisc)/(0.4*iin) - 1)
let eblh = abs(i(vmblh)/(0.2*iin) - 1)
let einj = abs(i(vminj)/(0.2*iin) - 1)
let worst = vecmax(egain) 
if eshp > worst
  let worst = eshp
end
if edisc > worst
  let worst = edisc
end
if eblh > worst
  let worst = eblh
end
if einj > worst
  let worst = einj
end
let bias_error_pct = worst*100
print i(vmgain) i(vmshp) i(vmdisc) i(vmblh) i(vminj) v(pdiode) v(iref)
echo "bias_error_pct = $&bias_error_pct"
.endc
.end
