.subckt discriminator inp vth hit ib vdd vddd vss

* BIAS
xmb1 ib ib vss vss sg13_hv_nmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; wide, near weak inversion
xmb2 tail ib vss vss sg13_hv_nmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; tail 2 uA, saturates at 0.1 V

* INPUT PAIR
* The pair runs in weak inversion, which keeps its tail above 0.1 V with both
* inputs at 0.82 V at the slow corner. Each side is two devices of two 10 um
* fingers, drawn as one cross-coupled quad of single fingers.
xmi1a left inp tail vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u  ; 1.6 mV sigma Vt, area held by the input capacitance
xmi1b left inp tail vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u  ; second copy
xmi2a right vth tail vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u  ; matches xmi1a
xmi2b right vth tail vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u  ; second copy

* LATCHING LOAD
* The cross-coupled devices are 1.12 times the diodes. A trip needs the pair
* currents to differ by that ratio, which puts the trip points about
* 2.5 mV either side of vth. Each load is two fingers, so that the four of
* them form one common-centroid row.
xml1 left left vdd vdd sg13_hv_pmos w=3u l=3u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u  ; diode, strong inversion for matching
xml2 right right vdd vdd sg13_hv_pmos w=3u l=3u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u  ; diode, a quarter of its Vt reaches the upper trip
xml3 left right vdd vdd sg13_hv_pmos w=3.36u l=3u ng=2 as=1.142p ad=1.142p ps=8.08u pd=8.08u  ; sets hysteresis, more area would slow the flip
xml4 right left vdd vdd sg13_hv_pmos w=3.36u l=3u ng=2 as=1.142p ad=1.142p ps=8.08u pd=8.08u  ; sets hysteresis

* OUTPUT STAGE
xmo1 fold right vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1:1 copy, small gate load
xmo2 high left vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1:1 copy, small gate load
xmo3 fold fold vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror diode
xmo4 high fold vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pull-down

* BUFFER
xmo5 low high vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xmo6 low high vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; minimum inverter

* LEVEL SHIFT
* The gate swings to vdd while the PMOS source sits at vddd, so it is held
* off with up to 2.5 V of reverse drive. Thick-oxide devices take this.
xms1 hit low vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives 20 fF
xms2 hit low vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; wider for 1.08 V gate drive

.ends discriminator
