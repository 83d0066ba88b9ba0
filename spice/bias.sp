* Bias of the Galdre channel

.subckt bias iref pdiode vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vdd vss

* REFERENCE, 5 UA IN
* Unit fingers carry 1 uA: NMOS 1u/4u, PMOS 2u/4u, long for output resistance. Every unit is
* drawn on its own, interleaved with the others of its mirror, so the areas are per unit.
xmnref iref iref vss vss sg13_hv_nmos w=5u l=4u ng=5 as=1.7p ad=1.7p ps=13.4u pd=13.4u       ; five units for 5 uA
xmnpd pdiode iref vss vss sg13_hv_nmos w=5u l=4u ng=5 as=1.7p ad=1.7p ps=13.4u pd=13.4u
xmpd pdiode pdiode vdd vdd sg13_hv_pmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u    ; five units for 5 uA

* BLOCK CURRENTS
xmpcsa ibcsa pdiode vdd vdd sg13_hv_pmos w=20u l=4u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u    ; 10 uA
xmpgain ibgain pdiode vdd vdd sg13_hv_pmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u   ; 5 uA
xmpshp ibshaper pdiode vdd vdd sg13_hv_pmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u  ; 5 uA
xmpdisc ibdisc pdiode vdd vdd sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u  ; 2 uA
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
* Each is two wide fingers and each resistor two folded segments, since the extracted
* netlist simulates every finger and segment as a device of its own. A wide finger lacks
* the edges of narrow ones, so it is drawn 0.3% wider for the same capacitance.
xrn1 ibcsa rn1 vss rhigh w=0.5u l=249.345u b=29   ; 2 x 20 MOhm, 30 legs as tall as the block
xrn2 rn1 nbias vss rhigh w=0.5u l=249.345u b=29
xcn1 vss nbias vss vss sg13_hv_pmos w=341u l=10u ng=2 as=115.94p ad=64.79p ps=342.36u pd=0.76u          ; 15 pF, two fingers
xcn2 vss nbias vss vss sg13_hv_pmos w=341u l=10u ng=2 as=115.94p ad=64.79p ps=342.36u pd=0.76u
xrp1 cbp rp1 vss rhigh w=0.5u l=249.345u b=29   ; 2 x 20 MOhm
xrp2 rp1 pbias vss rhigh w=0.5u l=249.345u b=29
xcp1 pbias vdd pbias pbias sg13_hv_pmos w=341u l=10u ng=2 as=115.94p ad=64.79p ps=342.36u pd=0.76u      ; 15 pF
xcp2 pbias vdd pbias pbias sg13_hv_pmos w=341u l=10u ng=2 as=115.94p ad=64.79p ps=342.36u pd=0.76u
xrc1 ccas rc1 vss rhigh w=0.5u l=249.345u b=29   ; 2 x 20 MOhm
xrc2 rc1 vcas vss rhigh w=0.5u l=249.345u b=29
xcc1 vss vcas vss vss sg13_hv_pmos w=341u l=10u ng=2 as=115.94p ad=64.79p ps=342.36u pd=0.76u           ; 15 pF
xcc2 vss vcas vss vss sg13_hv_pmos w=341u l=10u ng=2 as=115.94p ad=64.79p ps=342.36u pd=0.76u

* GAIN-STAGE REFERENCE FILTER
* The replica in the front end and its sinks are as noisy as the gain stage's own pair,
* and their noise would reach pzin with the stage's noise gain of about 7. A lower
* resistor with more capacitance keeps the resistor's noise and settles in 0.6 ms, because
* out stays clipped at power-up until vreff is within the holder's range.
xrf1 vrefpz rf1 vss rhigh w=0.5u l=233.78u b=7   ; 2 x 5 MOhm, 8 legs each
xrf2 rf1 vreff vss rhigh w=0.5u l=233.78u b=7
xcf1 vss vreff vss vss sg13_hv_pmos w=341u l=10u ng=2 as=115.94p ad=64.79p ps=342.36u pd=0.76u           ; 4 x 15 pF
xcf2 vss vreff vss vss sg13_hv_pmos w=341u l=10u ng=2 as=115.94p ad=64.79p ps=342.36u pd=0.76u
xcf3 vss vreff vss vss sg13_hv_pmos w=341u l=10u ng=2 as=115.94p ad=64.79p ps=342.36u pd=0.76u
xcf4 vss vreff vss vss sg13_hv_pmos w=341u l=10u ng=2 as=115.94p ad=64.79p ps=342.36u pd=0.76u

* PTAT CURRENT FOR THE RESET GATE
* Weak-inversion delta-Vgs cell: the 4:1 pair puts nUt ln 4 across rptat, so the
* current rises with absolute temperature like the subthreshold slope of Mf.
xmpa ptx ptx vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; long for mirror accuracy
xmpb pty ptx vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1 ptx pty pts vss sg13_hv_nmos w=160u l=2u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u  ; four units, deep weak inversion at 1 uA
xmn2 pty pty vss vss sg13_hv_nmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u     ; one unit
xrptat pts vss vss rppd w=0.5u l=48.135u b=1                                               ; 50 kOhm, same kind as rshift, folded once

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
xrs1 vgf rs1 vss rppd w=0.5u l=194.48u b=3    ; 790 kOhm, 4 legs each; 0.27 um a leg for the contacts that two segments lack
xrs2 rs1 gshift vss rppd w=0.5u l=194.48u b=3

.ends bias
