Injection testbench
.include spice/injection.sp

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
ibias vdd ib 1u

* tester levels, 200 mV step (10 fC)
vhi vhi0 0 1.4
rhi vhi0 vinj_hi 50
vlo vlo0 0 1.2
rlo vlo0 vinj_lo 50
vstrobe inj0 0 pulse(0 {vddd} 2u 5n 5n 8u 100u)
rstrobe inj0 inj 50

* CSA input as a virtual ground, slowed to about 50 ns so the charge integrates cleanly
vin in0 0 2.5
rin in0 in 1meg

* Cinj at this corner, carried as a voltage in fF
vcinj cinjff 0 {(cap_carea*5.72*5.72 + 40e-18*4*5.72)*1e15}
rcinj cinjff 0 1meg

xdut in plate inj vinj_hi vinj_lo ib vdd vddd 0 injection

.control
tran 1n 40u 0 2n
let iin = (v(in0) - v(in))/1meg
meas tran qfwd integ iin from=1.9u to=9u
meas tran qtot integ iin from=1.9u to=40u
meas tran iret find iin at=14u
meas tran vplate_end find v(plate) at=39u
meas tran vplate_lo find v(plate) at=8u
meas tran vplate_pre find v(plate) at=1.9u
meas tran ven find v(xdut.en) at=8u
meas tran venb find v(xdut.enb) at=8u
meas tran cinj find v(cinjff) at=1u
let qfc = qfwd*1e15
let qexp = cinj*0.2
let qnet = qtot*1e15
let iretna = iret*1e9
echo "inj_q_fc = $&qfc"
echo "inj_q_expected_fc = $&qexp"
echo "inj_q_net_fc = $&qnet"
echo "inj_return_na = $&iretna"
echo "inj_plate_end = $&vplate_end"
.endc
.end
