* Bias of the Galdre channel

.subckt bias iref vrefpz vgf ibcsa ibgain ibshaper ibdisc ibblh ibinj vdd vss

* REFERENCE, 5 UA IN
* Unit fingers carry 1 uA: NMOS 1u/4u, PMOS 2u/4u, long for output resistance.
xmnref iref iref vss vss sg13_hv_nmos w=5u l=4u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xmnpd pdiode iref vss vss sg13_hv_nmos w=5u l=4u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xmpd pdiode pdiode vdd vdd sg13_hv_pmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* BLOCK CURRENTS
xmpcsa ibcsa pdiode vdd vdd sg13_hv_pmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u    ; 10 uA
xmpgain ibgain pdiode vdd vdd sg13_hv_pmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u   ; 5 uA
xmpshp ibshaper pdiode vdd vdd sg13_hv_pmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u  ; 5 uA
xmpdisc ibdisc pdiode vdd vdd sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 2 uA
xmpblh ibblh pdiode vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 1 uA
xmpinj ibinj pdiode vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 1 uA

* RESET GATE VGF
* Ten Mf units at 100 nA each give the gate voltage for that density, and the 1 uA drop
* across rshift lifts it so that Mf idles near picoamperes. The shift is fixed, so the
* idle current of Mf still grows with temperature.
xmr gshift gshift vrefpz vrefpz sg13_hv_pmos w=5u l=10u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u
xmpshift vgf pdiode vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 1 uA through rshift
xmnshift gshift iref vss vss sg13_hv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u   ; 2 uA, Mr takes 1 uA of it
xrs1  vgf  rs1  vss rppd w=0.5u l=136u b=0
xrs2  rs1  rs2  vss rppd w=0.5u l=136u b=0
xrs3  rs2  rs3  vss rppd w=0.5u l=136u b=0
xrs4  rs3  rs4  vss rppd w=0.5u l=136u b=0
xrs5  rs4  rs5  vss rppd w=0.5u l=136u b=0
xrs6  rs5  rs6  vss rppd w=0.5u l=136u b=0
xrs7  rs6  rs7  vss rppd w=0.5u l=136u b=0
xrs8  rs7  rs8  vss rppd w=0.5u l=136u b=0
xrs9  rs8  rs9  vss rppd w=0.5u l=136u b=0
xrs10 rs9  gshift vss rppd w=0.5u l=136u b=0

.ends bias
