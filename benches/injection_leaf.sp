Galdre injection leaf, charge into a virtual ground per volt of tester step against a reference MIM
.include spice/injection.sp

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vddd 0 {vddd}
iib vdd ib 1u          ; the bias block's ibinj mirror

* TESTER LEVELS AND STROBE
* a 200 mV step, 10 fC on the nominal capacitor, as in the test-mode bench
vhi0 vhi0 0 1.4
rhi vhi0 vinj_hi 50
vlo0 vlo0 0 1.2
rlo vlo0 vinj_lo 50
vstrobe inj0 0 pulse(0 {vddd} 1u 5n 5n 3u 100u)
rstrobe inj0 inj 50

* CSA INPUT AS A VIRTUAL GROUND
vin in 0 {vdd-0.7}
xdut in plate inj vinj_hi vinj_lo ib vdd vddd 0 injection

* REFERENCE
* The same MIM between its own virtual ground and an ideal copy of the step, so that the
* corner's capacitance spread divides out.
vreftop reftop 0 {vdd-0.7}
vrefstep refstep0 0 pulse(1.4 1.2 1u 5n 5n 3u 100u)
rrefstep refstep0 refstep 50
xcref reftop refstep cap_cmim w=5.72u l=5.72u

* CHARGE METERS
* Each source current is copied onto 1 fF, which the simulator integrates with its own
* method. Integrating the sampled current instead lost 1.6% of the reference's 5 ns edge.
fqinj 0 qinj vin 1
cqinj qinj 0 1f
fqref 0 qref vreftop 1
cqref qref 0 1f

.control
save v(qinj) v(qref) v(plate)
tran 0.5n 3.9u 0 2n
meas tran qinj_start find v(qinj) at=0.5u
meas tran qinj_end find v(qinj) at=3.9u
meas tran qref_start find v(qref) at=0.5u
meas tran qref_end find v(qref) at=3.9u
meas tran plate_hi find v(plate) at=0.9u
meas tran plate_lo find v(plate) at=3.8u
let inj_q_fc = qinj_start - qinj_end
let ref_q_fc = qref_start - qref_end
let inj_error_pct = 100*(inj_q_fc/ref_q_fc - 1)
let plate_offset_mv = 1000*(plate_lo - 1.2)
echo "inj_q_fc = $&inj_q_fc"
echo "ref_q_fc = $&ref_q_fc"
echo "plate_offset_mv = $&plate_offset_mv"
echo "inj_error_pct = $&inj_error_pct"
.endc
.end
