.subckt shaper in out vrefpz vbl ib vdd vss

* BIAS
* 2.5 uA per unit, long L for mirror accuracy
xmb1 ib ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode, two units for 5 uA
xmb2 ib ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* REFERENCE DIVIDER
* Same rppd width as R1 and R2 and 12:88 = 3:22 units, so vr keeps out at vbl over corners
xrtop1 vrefpz rtop1 vss rppd w=0.5u l=78u b=0 ; 40 k unit, 477 k
xrtop2 rtop1 rtop2 vss rppd w=0.5u l=78u b=0
xrtop3 rtop2 rtop3 vss rppd w=0.5u l=78u b=0
xrtop4 rtop3 rtop4 vss rppd w=0.5u l=78u b=0
xrtop5 rtop4 rtop5 vss rppd w=0.5u l=78u b=0
xrtop6 rtop5 rtop6 vss rppd w=0.5u l=78u b=0
xrtop7 rtop6 rtop7 vss rppd w=0.5u l=78u b=0
xrtop8 rtop7 rtop8 vss rppd w=0.5u l=78u b=0
xrtop9 rtop8 rtop9 vss rppd w=0.5u l=78u b=0
xrtop10 rtop9 rtop10 vss rppd w=0.5u l=78u b=0
xrtop11 rtop10 rtop11 vss rppd w=0.5u l=78u b=0
xrtop12 rtop11 vrdiv vss rppd w=0.5u l=78u b=0
xrbot1 vrdiv rbot1 vss rppd w=0.5u l=78u b=0 ; 3.5 M, keeps vbl load under 0.6 uA
xrbot2 rbot1 rbot2 vss rppd w=0.5u l=78u b=0
xrbot3 rbot2 rbot3 vss rppd w=0.5u l=78u b=0
xrbot4 rbot3 rbot4 vss rppd w=0.5u l=78u b=0
xrbot5 rbot4 rbot5 vss rppd w=0.5u l=78u b=0
xrbot6 rbot5 rbot6 vss rppd w=0.5u l=78u b=0
xrbot7 rbot6 rbot7 vss rppd w=0.5u l=78u b=0
xrbot8 rbot7 rbot8 vss rppd w=0.5u l=78u b=0
xrbot9 rbot8 rbot9 vss rppd w=0.5u l=78u b=0
xrbot10 rbot9 rbot10 vss rppd w=0.5u l=78u b=0
xrbot11 rbot10 rbot11 vss rppd w=0.5u l=78u b=0
xrbot12 rbot11 rbot12 vss rppd w=0.5u l=78u b=0
xrbot13 rbot12 rbot13 vss rppd w=0.5u l=78u b=0
xrbot14 rbot13 rbot14 vss rppd w=0.5u l=78u b=0
xrbot15 rbot14 rbot15 vss rppd w=0.5u l=78u b=0
xrbot16 rbot15 rbot16 vss rppd w=0.5u l=78u b=0
xrbot17 rbot16 rbot17 vss rppd w=0.5u l=78u b=0
xrbot18 rbot17 rbot18 vss rppd w=0.5u l=78u b=0
xrbot19 rbot18 rbot19 vss rppd w=0.5u l=78u b=0
xrbot20 rbot19 rbot20 vss rppd w=0.5u l=78u b=0
xrbot21 rbot20 rbot21 vss rppd w=0.5u l=78u b=0
xrbot22 rbot21 rbot22 vss rppd w=0.5u l=78u b=0
xrbot23 rbot22 rbot23 vss rppd w=0.5u l=78u b=0
xrbot24 rbot23 rbot24 vss rppd w=0.5u l=78u b=0
xrbot25 rbot24 rbot25 vss rppd w=0.5u l=78u b=0
xrbot26 rbot25 rbot26 vss rppd w=0.5u l=78u b=0
xrbot27 rbot26 rbot27 vss rppd w=0.5u l=78u b=0
xrbot28 rbot27 rbot28 vss rppd w=0.5u l=78u b=0
xrbot29 rbot28 rbot29 vss rppd w=0.5u l=78u b=0
xrbot30 rbot29 rbot30 vss rppd w=0.5u l=78u b=0
xrbot31 rbot30 rbot31 vss rppd w=0.5u l=78u b=0
xrbot32 rbot31 rbot32 vss rppd w=0.5u l=78u b=0
xrbot33 rbot32 rbot33 vss rppd w=0.5u l=78u b=0
xrbot34 rbot33 rbot34 vss rppd w=0.5u l=78u b=0
xrbot35 rbot34 rbot35 vss rppd w=0.5u l=78u b=0
xrbot36 rbot35 rbot36 vss rppd w=0.5u l=78u b=0
xrbot37 rbot36 rbot37 vss rppd w=0.5u l=78u b=0
xrbot38 rbot37 rbot38 vss rppd w=0.5u l=78u b=0
xrbot39 rbot38 rbot39 vss rppd w=0.5u l=78u b=0
xrbot40 rbot39 rbot40 vss rppd w=0.5u l=78u b=0
xrbot41 rbot40 rbot41 vss rppd w=0.5u l=78u b=0
xrbot42 rbot41 rbot42 vss rppd w=0.5u l=78u b=0
xrbot43 rbot42 rbot43 vss rppd w=0.5u l=78u b=0
xrbot44 rbot43 rbot44 vss rppd w=0.5u l=78u b=0
xrbot45 rbot44 rbot45 vss rppd w=0.5u l=78u b=0
xrbot46 rbot45 rbot46 vss rppd w=0.5u l=78u b=0
xrbot47 rbot46 rbot47 vss rppd w=0.5u l=78u b=0
xrbot48 rbot47 rbot48 vss rppd w=0.5u l=78u b=0
xrbot49 rbot48 rbot49 vss rppd w=0.5u l=78u b=0
xrbot50 rbot49 rbot50 vss rppd w=0.5u l=78u b=0
xrbot51 rbot50 rbot51 vss rppd w=0.5u l=78u b=0
xrbot52 rbot51 rbot52 vss rppd w=0.5u l=78u b=0
xrbot53 rbot52 rbot53 vss rppd w=0.5u l=78u b=0
xrbot54 rbot53 rbot54 vss rppd w=0.5u l=78u b=0
xrbot55 rbot54 rbot55 vss rppd w=0.5u l=78u b=0
xrbot56 rbot55 rbot56 vss rppd w=0.5u l=78u b=0
xrbot57 rbot56 rbot57 vss rppd w=0.5u l=78u b=0
xrbot58 rbot57 rbot58 vss rppd w=0.5u l=78u b=0
xrbot59 rbot58 rbot59 vss rppd w=0.5u l=78u b=0
xrbot60 rbot59 rbot60 vss rppd w=0.5u l=78u b=0
xrbot61 rbot60 rbot61 vss rppd w=0.5u l=78u b=0
xrbot62 rbot61 rbot62 vss rppd w=0.5u l=78u b=0
xrbot63 rbot62 rbot63 vss rppd w=0.5u l=78u b=0
xrbot64 rbot63 rbot64 vss rppd w=0.5u l=78u b=0
xrbot65 rbot64 rbot65 vss rppd w=0.5u l=78u b=0
xrbot66 rbot65 rbot66 vss rppd w=0.5u l=78u b=0
xrbot67 rbot66 rbot67 vss rppd w=0.5u l=78u b=0
xrbot68 rbot67 rbot68 vss rppd w=0.5u l=78u b=0
xrbot69 rbot68 rbot69 vss rppd w=0.5u l=78u b=0
xrbot70 rbot69 rbot70 vss rppd w=0.5u l=78u b=0
xrbot71 rbot70 rbot71 vss rppd w=0.5u l=78u b=0
xrbot72 rbot71 rbot72 vss rppd w=0.5u l=78u b=0
xrbot73 rbot72 rbot73 vss rppd w=0.5u l=78u b=0
xrbot74 rbot73 rbot74 vss rppd w=0.5u l=78u b=0
xrbot75 rbot74 rbot75 vss rppd w=0.5u l=78u b=0
xrbot76 rbot75 rbot76 vss rppd w=0.5u l=78u b=0
xrbot77 rbot76 rbot77 vss rppd w=0.5u l=78u b=0
xrbot78 rbot77 rbot78 vss rppd w=0.5u l=78u b=0
xrbot79 rbot78 rbot79 vss rppd w=0.5u l=78u b=0
xrbot80 rbot79 rbot80 vss rppd w=0.5u l=78u b=0
xrbot81 rbot80 rbot81 vss rppd w=0.5u l=78u b=0
xrbot82 rbot81 rbot82 vss rppd w=0.5u l=78u b=0
xrbot83 rbot82 rbot83 vss rppd w=0.5u l=78u b=0
xrbot84 rbot83 rbot84 vss rppd w=0.5u l=78u b=0
xrbot85 rbot84 rbot85 vss rppd w=0.5u l=78u b=0
xrbot86 rbot85 rbot86 vss rppd w=0.5u l=78u b=0
xrbot87 rbot86 rbot87 vss rppd w=0.5u l=78u b=0
xrbot88 rbot87 vbl vss rppd w=0.5u l=78u b=0

* REFERENCE BUFFER
xmt2a tail2 ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail, three units for 7.5 uA
xmt2b tail2 ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2c tail2 ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm21 mir2 vbuf tail2 vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; input pair, weak inversion
xm22 st2 vrdiv tail2 vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm23 mir2 mir2 vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; load, 3.75 uA
xm24 st2 mir2 vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm25 vbuf st2 vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; twice a load for zero offset, 7.5 uA
xm26 vbuf ib vss vss sg13_hv_nmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u ; sink, 7.5 uA
xrz2 st2 cz2 vss rppd w=0.5u l=40u b=0 ; 20 k nulling resistor
xcc2 cz2 vbuf cap_cmim w=51.5u l=51.5u ; 4 pF

* REFERENCE FILTER
* Noise on vr reaches out with a gain of 8.3, so the buffer output is low-passed at 270 Hz.
* No DC current flows here, so rhigh keeps the 10 MOhm short, and the 60 pF are MOS
* capacitors held in accumulation (gate above the well), for three times the density
* of cap_cmim. Allow about 5 ms after power-up before the first measurement.
xrflt1 vbuf rflt1 vss rhigh w=0.5u l=155u b=0 ; 10 M
xrflt2 rflt1 rflt2 vss rhigh w=0.5u l=155u b=0
xrflt3 rflt2 rflt3 vss rhigh w=0.5u l=155u b=0
xrflt4 rflt3 rflt4 vss rhigh w=0.5u l=155u b=0
xrflt5 rflt4 rflt5 vss rhigh w=0.5u l=155u b=0
xrflt6 rflt5 rflt6 vss rhigh w=0.5u l=155u b=0
xrflt7 rflt6 rflt7 vss rhigh w=0.5u l=155u b=0
xrflt8 rflt7 rflt8 vss rhigh w=0.5u l=155u b=0
xrflt9 rflt8 rflt9 vss rhigh w=0.5u l=155u b=0
xrflt10 rflt9 rflt10 vss rhigh w=0.5u l=155u b=0
xrflt11 rflt10 rflt11 vss rhigh w=0.5u l=155u b=0
xrflt12 rflt11 rflt12 vss rhigh w=0.5u l=155u b=0
xrflt13 rflt12 rflt13 vss rhigh w=0.5u l=155u b=0
xrflt14 rflt13 rflt14 vss rhigh w=0.5u l=155u b=0
xrflt15 rflt14 rflt15 vss rhigh w=0.5u l=155u b=0
xrflt16 rflt15 rflt16 vss rhigh w=0.5u l=155u b=0
xrflt17 rflt16 rflt17 vss rhigh w=0.5u l=155u b=0
xrflt18 rflt17 rflt18 vss rhigh w=0.5u l=155u b=0
xrflt19 rflt18 rflt19 vss rhigh w=0.5u l=155u b=0
xrflt20 rflt19 vr vss rhigh w=0.5u l=155u b=0
xcflta vss vr vss vss sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u ; 4 x 15 pF
xcfltb vss vr vss vss sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u
xcfltc vss vr vss vss sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u
xcfltd vss vr vss vss sg13_hv_pmos w=340u l=10u ng=34 as=62p ad=62p ps=684u pd=684u

* FILTER NETWORK
* MFB biquad, 9.0 k unit: R1 = 3, R2 = 22, R3 = 3 units
xrin1 in rin1 vss rppd w=0.5u l=17.4u b=0 ; R1
xrin2 rin1 rin2 vss rppd w=0.5u l=17.4u b=0
xrin3 rin2 mid vss rppd w=0.5u l=17.4u b=0
xrfb1 mid rfb1 vss rppd w=0.5u l=17.4u b=0 ; R2
xrfb2 rfb1 rfb2 vss rppd w=0.5u l=17.4u b=0
xrfb3 rfb2 rfb3 vss rppd w=0.5u l=17.4u b=0
xrfb4 rfb3 rfb4 vss rppd w=0.5u l=17.4u b=0
xrfb5 rfb4 rfb5 vss rppd w=0.5u l=17.4u b=0
xrfb6 rfb5 rfb6 vss rppd w=0.5u l=17.4u b=0
xrfb7 rfb6 rfb7 vss rppd w=0.5u l=17.4u b=0
xrfb8 rfb7 rfb8 vss rppd w=0.5u l=17.4u b=0
xrfb9 rfb8 rfb9 vss rppd w=0.5u l=17.4u b=0
xrfb10 rfb9 rfb10 vss rppd w=0.5u l=17.4u b=0
xrfb11 rfb10 rfb11 vss rppd w=0.5u l=17.4u b=0
xrfb12 rfb11 rfb12 vss rppd w=0.5u l=17.4u b=0
xrfb13 rfb12 rfb13 vss rppd w=0.5u l=17.4u b=0
xrfb14 rfb13 rfb14 vss rppd w=0.5u l=17.4u b=0
xrfb15 rfb14 rfb15 vss rppd w=0.5u l=17.4u b=0
xrfb16 rfb15 rfb16 vss rppd w=0.5u l=17.4u b=0
xrfb17 rfb16 rfb17 vss rppd w=0.5u l=17.4u b=0
xrfb18 rfb17 rfb18 vss rppd w=0.5u l=17.4u b=0
xrfb19 rfb18 rfb19 vss rppd w=0.5u l=17.4u b=0
xrfb20 rfb19 rfb20 vss rppd w=0.5u l=17.4u b=0
xrfb21 rfb20 rfb21 vss rppd w=0.5u l=17.4u b=0
xrfb22 rfb21 out vss rppd w=0.5u l=17.4u b=0
xrsum1 mid rsum1 vss rppd w=0.5u l=17.4u b=0 ; R3
xrsum2 rsum1 rsum2 vss rppd w=0.5u l=17.4u b=0
xrsum3 rsum2 sum vss rppd w=0.5u l=17.4u b=0
xc1a mid vss cap_cmim w=79.5u l=79.5u ; C1, 38 pF in four pieces
xc1b mid vss cap_cmim w=79.5u l=79.5u
xc1c mid vss cap_cmim w=79.5u l=79.5u
xc1d mid vss cap_cmim w=79.5u l=79.5u
xc2 sum out cap_cmim w=55u l=55u ; C2, 4.5 pF

* SHAPER AMPLIFIER
xmt1a tail1 ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail, eight units for 20 uA
xmt1b tail1 ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1c tail1 ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1d tail1 ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1e tail1 ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1f tail1 ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1g tail1 ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1h tail1 ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm11a mir1 sum tail1 vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; input pair, large area against 1/f noise
xm11b mir1 sum tail1 vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm12a st1 vr tail1 vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm12b st1 vr tail1 vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm13a mir1 mir1 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; load, long L to cut its noise
xm13b mir1 mir1 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xm14a st1 mir1 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xm14b st1 mir1 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xm15 out st1 vdd vdd sg13_hv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; W/L of five loads, 25 uA
xm16 out ib vss vss sg13_hv_nmos w=24u l=4u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; sink, 30 uA
xrz1 st1 cz1 vss rppd w=0.5u l=20u b=0 ; 10 k nulling resistor
xcc1 cz1 out cap_cmim w=36.5u l=36.5u ; 2 pF
.ends
