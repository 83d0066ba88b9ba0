Bias testbench
.include spice/bias.sp

vsup vdd 0 {vdd}
iiref vdd iref 5u
* replica level with the output resistance of the pz_gain replica
vref vref0 0 {vdd-0.8}
rref vref0 vrefpz 5k

xdut iref pdiode vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vdd 0 bias

* block inputs as 0.8 V sinks
vgain ibgain 0 0.8
vshp ibshaper 0 0.8
vdisc ibdisc 0 0.8
vblh ibblh 0 0.8
vinj ibinj 0 0.8

* one Mf unit, source at the input level, drain saturated
vmfd mfd 0 {vdd-1.0}
xmf mfd vgf vrefpz vrefpz sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
op
let igain = i(vgain)*1e6
let ishp = i(vshp)*1e6
let idisc = i(vdisc)*1e6
let iblh = i(vblh)*1e6
let iinj = i(vinj)*1e6
let vsgf = v(vrefpz) - v(vgf)
let imf = -i(vmfd)*1e12
let idd = -i(vsup)*1e6
let iptat = @n.xdut.xmn2.nsg13_hv_nmos[ids]*1e6
echo "bias_iptat_ua = $&iptat"
print v(xdut.pty) v(xdut.ptz) v(xdut.ptx) v(xdut.pts) @n.xdut.xmkick.nsg13_hv_nmos[ids] @n.xdut.xmsp8.nsg13_hv_pmos[ids]
echo "bias_ibgain_ua = $&igain"
echo "bias_ibshaper_ua = $&ishp"
echo "bias_ibdisc_ua = $&idisc"
echo "bias_ibblh_ua = $&iblh"
echo "bias_ibinj_ua = $&iinj"
echo "bias_vsg_mf = $&vsgf"
echo "bias_imf_pa = $&imf"
echo "bias_idd_ua = $&idd"
.endc
.end
