* Bias of the Galdre channel

.subckt bias iref vrefpz vgf ibcsa ibgain ibshaper ibdisc ibblh ibinj vdd vss

* REFERENCE, 5 UA IN
* Unit fingers carry 1 uA: NMOS 1u/4u, PMOS 2u/4u, long for output resistance.
xmnref iref iref vss vss sg13_hv_nmos w=5u l=4u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u         ; five units for 5 uA
xmnpd pdiode iref vss vss sg13_hv_nmos w=5u l=4u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xmpd pdiode pdiode vdd vdd sg13_hv_pmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u    ; five units for 5 uA

* BLOCK CURRENTS
xmpcsa ibcsa pdiode vdd vdd sg13_hv_pmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u    ; 10 uA
xmpgain ibgain pdiode vdd vdd sg13_hv_pmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u   ; 5 uA
xmpshp ibshaper pdiode vdd vdd sg13_hv_pmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u  ; 5 uA
xmpdisc ibdisc pdiode vdd vdd sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 2 uA
xmpblh ibblh pdiode vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 1 uA
xmpinj ibinj pdiode vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 1 uA

* PTAT CURRENT FOR THE RESET GATE
* Weak-inversion delta-Vgs cell: the 4:1 pair puts nUt ln 4 across rptat, so the
* current rises with absolute temperature like the subthreshold slope of Mf.
xmpa ptx ptx vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; long for mirror accuracy
xmpb pty ptx vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1 ptx pty pts vss sg13_hv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u  ; four units, deep weak inversion at 1 uA
xmn2 pty pty vss vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u      ; one unit
xrptat pts vss vss rppd w=0.5u l=97u b=0                                                    ; 50 kOhm, same kind as rshift

* START-UP
* Zero current is also a solution of the cell. While pty is low, the weak pull-up turns
* on the kick device, which pulls ptx down and lifts pty. Once the cell runs, a copy of
* its own unit holds the kick gate low.
xmsp1 su1 vss vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; weak pull-up, eight in series
xmsp2 su2 vss su1 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsp3 su3 vss su2 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsp4 su4 vss su3 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsp5 su5 vss su4 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsp6 su6 vss su5 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsp7 su7 vss su6 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsp8 ptz vss su7 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn ptz pty vss vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u      ; cell unit, far stronger than the pull-up
xmkick ptx ptz pty vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u           ; small, only to start the cell

* RESET GATE VGF
* Ten Mf units at 100 nA each give the gate voltage for that density, and the PTAT
* current through rshift lifts it so that Mf idles near picoamperes at every
* temperature. The same current is taken back out below, so Mr keeps 1 uA from iref.
xmr gshift gshift vrefpz vrefpz sg13_hv_pmos w=5u l=10u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u ; ten Mf fingers, well on its source like Mf
xmnr gshift iref vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; 1 uA for Mr
xmpshift vgf ptx vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; PTAT current into rshift
xmnshift gshift pty vss vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; and back out
xrs1  vgf  rs1  vss rppd w=0.5u l=155.8u b=0
xrs2  rs1  rs2  vss rppd w=0.5u l=155.8u b=0
xrs3  rs2  rs3  vss rppd w=0.5u l=155.8u b=0
xrs4  rs3  rs4  vss rppd w=0.5u l=155.8u b=0
xrs5  rs4  rs5  vss rppd w=0.5u l=155.8u b=0
xrs6  rs5  rs6  vss rppd w=0.5u l=155.8u b=0
xrs7  rs6  rs7  vss rppd w=0.5u l=155.8u b=0
xrs8  rs7  rs8  vss rppd w=0.5u l=155.8u b=0
xrs9  rs8  rs9  vss rppd w=0.5u l=155.8u b=0
xrs10 rs9  gshift vss rppd w=0.5u l=155.8u b=0

.ends bias
