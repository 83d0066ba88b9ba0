* Test charge injection of the Galdre channel

.subckt injection in plate inj vinj_hi vinj_lo ib vdd vddd vss

* INJECTION CAPACITOR, 50 FF
* Top plate on the CSA input, so the substrate capacitance of the bottom plate sits on
* the driven node.
xcinj in plate cap_cmim w=5.72u l=5.72u   ; 50 fF, 28 fC from a 0.56 V step

* LEVEL SHIFTER, VDDD TO VDD
xmli_p injb inj vddd vddd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; minimum inverter, wider PMOS
xmli_n injb inj vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Wide pull-downs and long pull-ups, because the NMOS gates see only vddd (1.08 V at slow).
xmls_na lsb inj vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmls_nb ls injb vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmls_pa lsb ls vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; weak so the pull-downs win
xmls_pb ls lsb vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SWITCH DRIVERS
xmdrv1_p enb ls vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; minimum inverters, the gate load is small
xmdrv1_n enb ls vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdrv2_p en enb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdrv2_n en enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PLATE CAPACITOR
* The return path holds the plate with a conductance of about I/Ut, and its thermal
* noise reaches the CSA input through Cinj. 3 pF on the plate divides that noise by 60,
* and the return current is raised to match so the return time stays near 12 us for 10 fC.
xcplate vss plate cap_cmim w=44.7u l=44.7u   ; 3 pF, top plate on vss, so it shields the plate and joins the ring around in

* TRANSMISSION GATE TO VINJ_LO
* Minimum size: with 3 pF on the plate it settles in about 100 ns, and little of its
* channel charge at turn-off reaches the CSA input.
xmtg_n plate en vinj_lo vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtg_p plate enb vinj_lo vdd sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* CURRENT-STARVED RETURN TO VINJ_HI
* The return device is half the replica, so the plate climbs back at about 50 nA and
* the opposite charge reaches the CSA at about 0.8 nA, as a slow, small pulse. It stays
* on while inj is high, where the gate overrides it. Wells sit on vinj_hi, so neither
* device sees body effect.
xmnb0 ib ib vss vss sg13_hv_nmos w=10u l=4u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u    ; four 2.5 um fingers, 1 uA
xmnb1 vbst ib vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; 100 nA replica sink
* xmrep and xmst share one row of 2.5 um fingers (rep rep st st rep rep) between two dummies.
xmrep vbst vbst vinj_hi vinj_hi sg13_hv_pmos w=10u l=4u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u ; four fingers at 100 nA
xmst plate vbst vinj_hi vinj_hi sg13_hv_pmos w=5u l=4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u   ; half the replica, 50 nA

.ends injection
