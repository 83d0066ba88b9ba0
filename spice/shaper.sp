.subckt shaper in out vrefpz vbl ib sum vr vrdiv vbuf vdd vss

* BIAS
* 2.5 uA per unit, long L for mirror accuracy
xmb1 ib ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode, two units for 5 uA
xmb2 ib ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* REFERENCE DIVIDER
* Same rppd width as R1 and R2 and 6:44 = 3:22 units, so vr keeps out at vbl over corners.
* Units of twice the length, half as many, since no signal passes here.
xrtop1 vrefpz rtop1 vss rppd w=0.5u l=156u b=0 ; 81 k unit, 487 k
xrtop2 rtop1 rtop2 vss rppd w=0.5u l=156u b=0
xrtop3 rtop2 rtop3 vss rppd w=0.5u l=156u b=0
xrtop4 rtop3 rtop4 vss rppd w=0.5u l=156u b=0
xrtop5 rtop4 rtop5 vss rppd w=0.5u l=156u b=0
xrtop6 rtop5 vrdiv vss rppd w=0.5u l=156u b=0
xrbot1 vrdiv rbot1 vss rppd w=0.5u l=156u b=0 ; 3.57 M, keeps vbl load under 0.6 uA
xrbot2 rbot1 rbot2 vss rppd w=0.5u l=156u b=0
xrbot3 rbot2 rbot3 vss rppd w=0.5u l=156u b=0
xrbot4 rbot3 rbot4 vss rppd w=0.5u l=156u b=0
xrbot5 rbot4 rbot5 vss rppd w=0.5u l=156u b=0
xrbot6 rbot5 rbot6 vss rppd w=0.5u l=156u b=0
xrbot7 rbot6 rbot7 vss rppd w=0.5u l=156u b=0
xrbot8 rbot7 rbot8 vss rppd w=0.5u l=156u b=0
xrbot9 rbot8 rbot9 vss rppd w=0.5u l=156u b=0
xrbot10 rbot9 rbot10 vss rppd w=0.5u l=156u b=0
xrbot11 rbot10 rbot11 vss rppd w=0.5u l=156u b=0
xrbot12 rbot11 rbot12 vss rppd w=0.5u l=156u b=0
xrbot13 rbot12 rbot13 vss rppd w=0.5u l=156u b=0
xrbot14 rbot13 rbot14 vss rppd w=0.5u l=156u b=0
xrbot15 rbot14 rbot15 vss rppd w=0.5u l=156u b=0
xrbot16 rbot15 rbot16 vss rppd w=0.5u l=156u b=0
xrbot17 rbot16 rbot17 vss rppd w=0.5u l=156u b=0
xrbot18 rbot17 rbot18 vss rppd w=0.5u l=156u b=0
xrbot19 rbot18 rbot19 vss rppd w=0.5u l=156u b=0
xrbot20 rbot19 rbot20 vss rppd w=0.5u l=156u b=0
xrbot21 rbot20 rbot21 vss rppd w=0.5u l=156u b=0
xrbot22 rbot21 rbot22 vss rppd w=0.5u l=156u b=0
xrbot23 rbot22 rbot23 vss rppd w=0.5u l=156u b=0
xrbot24 rbot23 rbot24 vss rppd w=0.5u l=156u b=0
xrbot25 rbot24 rbot25 vss rppd w=0.5u l=156u b=0
xrbot26 rbot25 rbot26 vss rppd w=0.5u l=156u b=0
xrbot27 rbot26 rbot27 vss rppd w=0.5u l=156u b=0
xrbot28 rbot27 rbot28 vss rppd w=0.5u l=156u b=0
xrbot29 rbot28 rbot29 vss rppd w=0.5u l=156u b=0
xrbot30 rbot29 rbot30 vss rppd w=0.5u l=156u b=0
xrbot31 rbot30 rbot31 vss rppd w=0.5u l=156u b=0
xrbot32 rbot31 rbot32 vss rppd w=0.5u l=156u b=0
xrbot33 rbot32 rbot33 vss rppd w=0.5u l=156u b=0
xrbot34 rbot33 rbot34 vss rppd w=0.5u l=156u b=0
xrbot35 rbot34 rbot35 vss rppd w=0.5u l=156u b=0
xrbot36 rbot35 rbot36 vss rppd w=0.5u l=156u b=0
xrbot37 rbot36 rbot37 vss rppd w=0.5u l=156u b=0
xrbot38 rbot37 rbot38 vss rppd w=0.5u l=156u b=0
xrbot39 rbot38 rbot39 vss rppd w=0.5u l=156u b=0
xrbot40 rbot39 rbot40 vss rppd w=0.5u l=156u b=0
xrbot41 rbot40 rbot41 vss rppd w=0.5u l=156u b=0
xrbot42 rbot41 rbot42 vss rppd w=0.5u l=156u b=0
xrbot43 rbot42 rbot43 vss rppd w=0.5u l=156u b=0
xrbot44 rbot43 vbl vss rppd w=0.5u l=156u b=0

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
xcc2 vbuf cz2 cap_cmim w=51.5u l=51.5u ; 4 pF, bottom plate behind rz2

* REFERENCE FILTER
* Noise on vr reaches out with a gain of 8.3, so the buffer output is low-passed at 270 Hz.
* No DC current flows here, so rhigh keeps the 10 MOhm short, and the 60 pF are MOS
* capacitors held in accumulation (gate above the well), for three times the density
* of cap_cmim. Allow about 5 ms after power-up before the first measurement.
xrflt1 vbuf rflt1 vss rhigh w=0.5u l=76.855u b=19 ; 10 M in two folded segments, leff 1550 um each
xrflt2 rflt1 vr vss rhigh w=0.5u l=76.855u b=19
xcflta vss vr vss vss sg13_hv_pmos w=340u l=10u ng=2 as=115.6p ad=64.6p ps=681.36u pd=340.76u ; 4 x 15 pF, two 170 um fingers each
xcfltb vss vr vss vss sg13_hv_pmos w=340u l=10u ng=2 as=115.6p ad=64.6p ps=681.36u pd=340.76u
xcfltc vss vr vss vss sg13_hv_pmos w=340u l=10u ng=2 as=115.6p ad=64.6p ps=681.36u pd=340.76u
xcfltd vss vr vss vss sg13_hv_pmos w=340u l=10u ng=2 as=115.6p ad=64.6p ps=681.36u pd=340.76u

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
* C1 and C2 from one 15.785 um MIM unit, 100 and 12 units, in one array with a ring of
* dummies, and C2 with out on its top plate. The unit is sized for the extracted cell,
* whose plate edges and wiring add about 3 fF a unit, so that C1 and C2 come to 37.95 and
* 4.545 pF there against 37.97 and 4.546 pF of the four-piece C1 and single C2 before.
xc1u1 mid vss cap_cmim w=15.785u l=15.785u ; C1
xc1u2 mid vss cap_cmim w=15.785u l=15.785u
xc1u3 mid vss cap_cmim w=15.785u l=15.785u
xc1u4 mid vss cap_cmim w=15.785u l=15.785u
xc1u5 mid vss cap_cmim w=15.785u l=15.785u
xc1u6 mid vss cap_cmim w=15.785u l=15.785u
xc1u7 mid vss cap_cmim w=15.785u l=15.785u
xc1u8 mid vss cap_cmim w=15.785u l=15.785u
xc1u9 mid vss cap_cmim w=15.785u l=15.785u
xc1u10 mid vss cap_cmim w=15.785u l=15.785u
xc1u11 mid vss cap_cmim w=15.785u l=15.785u
xc1u12 mid vss cap_cmim w=15.785u l=15.785u
xc1u13 mid vss cap_cmim w=15.785u l=15.785u
xc1u14 mid vss cap_cmim w=15.785u l=15.785u
xc1u15 mid vss cap_cmim w=15.785u l=15.785u
xc1u16 mid vss cap_cmim w=15.785u l=15.785u
xc1u17 mid vss cap_cmim w=15.785u l=15.785u
xc1u18 mid vss cap_cmim w=15.785u l=15.785u
xc1u19 mid vss cap_cmim w=15.785u l=15.785u
xc1u20 mid vss cap_cmim w=15.785u l=15.785u
xc1u21 mid vss cap_cmim w=15.785u l=15.785u
xc1u22 mid vss cap_cmim w=15.785u l=15.785u
xc1u23 mid vss cap_cmim w=15.785u l=15.785u
xc1u24 mid vss cap_cmim w=15.785u l=15.785u
xc1u25 mid vss cap_cmim w=15.785u l=15.785u
xc1u26 mid vss cap_cmim w=15.785u l=15.785u
xc1u27 mid vss cap_cmim w=15.785u l=15.785u
xc1u28 mid vss cap_cmim w=15.785u l=15.785u
xc1u29 mid vss cap_cmim w=15.785u l=15.785u
xc1u30 mid vss cap_cmim w=15.785u l=15.785u
xc1u31 mid vss cap_cmim w=15.785u l=15.785u
xc1u32 mid vss cap_cmim w=15.785u l=15.785u
xc1u33 mid vss cap_cmim w=15.785u l=15.785u
xc1u34 mid vss cap_cmim w=15.785u l=15.785u
xc1u35 mid vss cap_cmim w=15.785u l=15.785u
xc1u36 mid vss cap_cmim w=15.785u l=15.785u
xc1u37 mid vss cap_cmim w=15.785u l=15.785u
xc1u38 mid vss cap_cmim w=15.785u l=15.785u
xc1u39 mid vss cap_cmim w=15.785u l=15.785u
xc1u40 mid vss cap_cmim w=15.785u l=15.785u
xc1u41 mid vss cap_cmim w=15.785u l=15.785u
xc1u42 mid vss cap_cmim w=15.785u l=15.785u
xc1u43 mid vss cap_cmim w=15.785u l=15.785u
xc1u44 mid vss cap_cmim w=15.785u l=15.785u
xc1u45 mid vss cap_cmim w=15.785u l=15.785u
xc1u46 mid vss cap_cmim w=15.785u l=15.785u
xc1u47 mid vss cap_cmim w=15.785u l=15.785u
xc1u48 mid vss cap_cmim w=15.785u l=15.785u
xc1u49 mid vss cap_cmim w=15.785u l=15.785u
xc1u50 mid vss cap_cmim w=15.785u l=15.785u
xc1u51 mid vss cap_cmim w=15.785u l=15.785u
xc1u52 mid vss cap_cmim w=15.785u l=15.785u
xc1u53 mid vss cap_cmim w=15.785u l=15.785u
xc1u54 mid vss cap_cmim w=15.785u l=15.785u
xc1u55 mid vss cap_cmim w=15.785u l=15.785u
xc1u56 mid vss cap_cmim w=15.785u l=15.785u
xc1u57 mid vss cap_cmim w=15.785u l=15.785u
xc1u58 mid vss cap_cmim w=15.785u l=15.785u
xc1u59 mid vss cap_cmim w=15.785u l=15.785u
xc1u60 mid vss cap_cmim w=15.785u l=15.785u
xc1u61 mid vss cap_cmim w=15.785u l=15.785u
xc1u62 mid vss cap_cmim w=15.785u l=15.785u
xc1u63 mid vss cap_cmim w=15.785u l=15.785u
xc1u64 mid vss cap_cmim w=15.785u l=15.785u
xc1u65 mid vss cap_cmim w=15.785u l=15.785u
xc1u66 mid vss cap_cmim w=15.785u l=15.785u
xc1u67 mid vss cap_cmim w=15.785u l=15.785u
xc1u68 mid vss cap_cmim w=15.785u l=15.785u
xc1u69 mid vss cap_cmim w=15.785u l=15.785u
xc1u70 mid vss cap_cmim w=15.785u l=15.785u
xc1u71 mid vss cap_cmim w=15.785u l=15.785u
xc1u72 mid vss cap_cmim w=15.785u l=15.785u
xc1u73 mid vss cap_cmim w=15.785u l=15.785u
xc1u74 mid vss cap_cmim w=15.785u l=15.785u
xc1u75 mid vss cap_cmim w=15.785u l=15.785u
xc1u76 mid vss cap_cmim w=15.785u l=15.785u
xc1u77 mid vss cap_cmim w=15.785u l=15.785u
xc1u78 mid vss cap_cmim w=15.785u l=15.785u
xc1u79 mid vss cap_cmim w=15.785u l=15.785u
xc1u80 mid vss cap_cmim w=15.785u l=15.785u
xc1u81 mid vss cap_cmim w=15.785u l=15.785u
xc1u82 mid vss cap_cmim w=15.785u l=15.785u
xc1u83 mid vss cap_cmim w=15.785u l=15.785u
xc1u84 mid vss cap_cmim w=15.785u l=15.785u
xc1u85 mid vss cap_cmim w=15.785u l=15.785u
xc1u86 mid vss cap_cmim w=15.785u l=15.785u
xc1u87 mid vss cap_cmim w=15.785u l=15.785u
xc1u88 mid vss cap_cmim w=15.785u l=15.785u
xc1u89 mid vss cap_cmim w=15.785u l=15.785u
xc1u90 mid vss cap_cmim w=15.785u l=15.785u
xc1u91 mid vss cap_cmim w=15.785u l=15.785u
xc1u92 mid vss cap_cmim w=15.785u l=15.785u
xc1u93 mid vss cap_cmim w=15.785u l=15.785u
xc1u94 mid vss cap_cmim w=15.785u l=15.785u
xc1u95 mid vss cap_cmim w=15.785u l=15.785u
xc1u96 mid vss cap_cmim w=15.785u l=15.785u
xc1u97 mid vss cap_cmim w=15.785u l=15.785u
xc1u98 mid vss cap_cmim w=15.785u l=15.785u
xc1u99 mid vss cap_cmim w=15.785u l=15.785u
xc1u100 mid vss cap_cmim w=15.785u l=15.785u
xc2u1 out sum cap_cmim w=15.785u l=15.785u ; C2
xc2u2 out sum cap_cmim w=15.785u l=15.785u
xc2u3 out sum cap_cmim w=15.785u l=15.785u
xc2u4 out sum cap_cmim w=15.785u l=15.785u
xc2u5 out sum cap_cmim w=15.785u l=15.785u
xc2u6 out sum cap_cmim w=15.785u l=15.785u
xc2u7 out sum cap_cmim w=15.785u l=15.785u
xc2u8 out sum cap_cmim w=15.785u l=15.785u
xc2u9 out sum cap_cmim w=15.785u l=15.785u
xc2u10 out sum cap_cmim w=15.785u l=15.785u
xc2u11 out sum cap_cmim w=15.785u l=15.785u
xc2u12 out sum cap_cmim w=15.785u l=15.785u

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
xcc1 out cz1 cap_cmim w=36.5u l=36.5u ; 2 pF, bottom plate behind rz1
.ends
