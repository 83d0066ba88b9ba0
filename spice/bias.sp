* Bias of the Galdre channel

.subckt bias iref vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vdd vss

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

* CSA GATE VOLTAGES
* Diodes at the current density of the CSA's sinks, load and cascode. Each gate line is
* filtered below, because the 10:1 and 70:1 ratios multiply the diode noise, and noise on
* the cascode gate moves the fold node, which reaches the input through M1's Cgd.
xmcb ibcsa ibcsa vss vss sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u      ; two sink fingers, 5 uA each
xmcbl cbp ibcsa vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; one sink finger, 5 uA
xmcpd cbp cbp vdd vdd sg13_hv_pmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u       ; 1/10 of the load
xmcp3 ccas cbp vdd vdd sg13_hv_pmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u      ; 5 uA
xmccc ccas ccas ccs vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; cascode current density
xmccs ccs ccs vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; shorter than a sink, so the fold node sits 0.4 V above the sinks' Vdsat

* CSA GATE FILTERS
* No current flows into the gates, so 40 MOhm of rhigh costs no accuracy. Above the
* 120 Hz corner the filter's own resistor noise falls with frequency, and the
* capacitors are sized so that it stays out of the shaper band. They are MOS capacitors
* held in accumulation (gate above the well), for three times the density of cap_cmim.
xrn1 ibcsa rn1 vss rhigh w=0.5u l=1500u b=0   ; 10 x 4 MOhm
xrn2 rn1 rn2 vss rhigh w=0.5u l=1500u b=0
xrn3 rn2 rn3 vss rhigh w=0.5u l=1500u b=0
xrn4 rn3 rn4 vss rhigh w=0.5u l=1500u b=0
xrn5 rn4 rn5 vss rhigh w=0.5u l=1500u b=0
xrn6 rn5 rn6 vss rhigh w=0.5u l=1500u b=0
xrn7 rn6 rn7 vss rhigh w=0.5u l=1500u b=0
xrn8 rn7 rn8 vss rhigh w=0.5u l=1500u b=0
xrn9 rn8 rn9 vss rhigh w=0.5u l=1500u b=0
xrn10 rn9 nbias vss rhigh w=0.5u l=1500u b=0
xcn1 vss nbias vss vss sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u          ; 15 pF
xcn2 vss nbias vss vss sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u
xrp1 cbp rp1 vss rhigh w=0.5u l=1500u b=0
xrp2 rp1 rp2 vss rhigh w=0.5u l=1500u b=0
xrp3 rp2 rp3 vss rhigh w=0.5u l=1500u b=0
xrp4 rp3 rp4 vss rhigh w=0.5u l=1500u b=0
xrp5 rp4 rp5 vss rhigh w=0.5u l=1500u b=0
xrp6 rp5 rp6 vss rhigh w=0.5u l=1500u b=0
xrp7 rp6 rp7 vss rhigh w=0.5u l=1500u b=0
xrp8 rp7 rp8 vss rhigh w=0.5u l=1500u b=0
xrp9 rp8 rp9 vss rhigh w=0.5u l=1500u b=0
xrp10 rp9 pbias vss rhigh w=0.5u l=1500u b=0
xcp1 pbias vdd pbias pbias sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u      ; 15 pF
xcp2 pbias vdd pbias pbias sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u
xrc1 ccas rc1 vss rhigh w=0.5u l=1500u b=0
xrc2 rc1 rc2 vss rhigh w=0.5u l=1500u b=0
xrc3 rc2 rc3 vss rhigh w=0.5u l=1500u b=0
xrc4 rc3 rc4 vss rhigh w=0.5u l=1500u b=0
xrc5 rc4 rc5 vss rhigh w=0.5u l=1500u b=0
xrc6 rc5 rc6 vss rhigh w=0.5u l=1500u b=0
xrc7 rc6 rc7 vss rhigh w=0.5u l=1500u b=0
xrc8 rc7 rc8 vss rhigh w=0.5u l=1500u b=0
xrc9 rc8 rc9 vss rhigh w=0.5u l=1500u b=0
xrc10 rc9 vcas vss rhigh w=0.5u l=1500u b=0
xcc1 vss vcas vss vss sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u           ; 15 pF
xcc2 vss vcas vss vss sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u

* GAIN-STAGE REFERENCE FILTER
* The replica in the front end and its sinks are as noisy as the gain stage's own pair,
* and their noise would reach pzin with the stage's noise gain of about 7. A lower
* resistor with more capacitance keeps the resistor's noise and settles in 0.6 ms, because
* out stays clipped at power-up until vreff is within the holder's range.
xrf1 vrefpz rf1 vss rhigh w=0.5u l=375u b=0    ; 10 x 1 MOhm
xrf2 rf1 rf2 vss rhigh w=0.5u l=375u b=0
xrf3 rf2 rf3 vss rhigh w=0.5u l=375u b=0
xrf4 rf3 rf4 vss rhigh w=0.5u l=375u b=0
xrf5 rf4 rf5 vss rhigh w=0.5u l=375u b=0
xrf6 rf5 rf6 vss rhigh w=0.5u l=375u b=0
xrf7 rf6 rf7 vss rhigh w=0.5u l=375u b=0
xrf8 rf7 rf8 vss rhigh w=0.5u l=375u b=0
xrf9 rf8 rf9 vss rhigh w=0.5u l=375u b=0
xrf10 rf9 vreff vss rhigh w=0.5u l=375u b=0
xcf1 vss vreff vss vss sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u           ; 4 x 15 pF
xcf2 vss vreff vss vss sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u
xcf3 vss vreff vss vss sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u
xcf4 vss vreff vss vss sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u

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
