Galdre baseline holder, output current into a held pzin with out 50 mV either side of vbl
.include spice/blh.sp

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
iib vdd ib 1u          ; the bias block's ibblh mirror

* BASELINE REFERENCE AND SHAPER OUTPUT
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50
vout0 out0 0 0.85
rout out0 out 1k       ; the shaper's closed-loop output
cout out 0 1.06p       ; discriminator and wire on out

* GAIN STAGE VIRTUAL GROUND
* Held at its level by an ideal source, whose current is the holder's output.
vpz pzin0 0 {vdd-0.7}
rpz pzin0 pzin 1
cpz pzin 0 20f

xdut out vbl pzin vint ib vdd 0 blh

.nodeset v(vint)=0.8

.control
* The integrator settles in the operating point itself, where its capacitor is open.
op
let sink_na = -1e9*i(vpz)
echo "sink_na = $&sink_na"
echo "vint_out_above_v = $&v(vint)"
set sink = "$&sink_na"
alter vout0 dc=0.75
op
let source_na = 1e9*i(vpz)
echo "source_na = $&source_na"
echo "vint_out_below_v = $&v(vint)"
let range_na = min(vecmin(source_na), $sink)
echo "range_na = $&range_na"
.endc
.end
