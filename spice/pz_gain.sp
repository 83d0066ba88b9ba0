* Pole-zero network and gain stage of the Galdre channel

.subckt pz_gain csaout pzin gout gfb vrefpz vreff vgf ib vdd vss

* POLE-ZERO NETWORK
* Mpz and Cpz are 20 copies of the Mf and Cf units of the CSA, so the zero tracks the
* reset pole at any leakage and corner. Each unit is its own instance for mismatch.
xmpz1  pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz2  pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz3  pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz4  pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz5  pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz6  pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz7  pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz8  pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz9  pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz10 pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz11 pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz12 pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz13 pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz14 pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz15 pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz16 pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz17 pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz18 pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz19 pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpz20 pzin vgf csaout csaout sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xcpz1  pzin csaout cap_cmim w=12.1u l=12.1u
xcpz2  pzin csaout cap_cmim w=12.1u l=12.1u
xcpz3  pzin csaout cap_cmim w=12.1u l=12.1u
xcpz4  pzin csaout cap_cmim w=12.1u l=12.1u
xcpz5  pzin csaout cap_cmim w=12.1u l=12.1u
xcpz6  pzin csaout cap_cmim w=12.1u l=12.1u
xcpz7  pzin csaout cap_cmim w=12.1u l=12.1u
xcpz8  pzin csaout cap_cmim w=12.1u l=12.1u
xcpz9  pzin csaout cap_cmim w=12.1u l=12.1u
xcpz10 pzin csaout cap_cmim w=12.1u l=12.1u
xcpz11 pzin csaout cap_cmim w=12.1u l=12.1u
xcpz12 pzin csaout cap_cmim w=12.1u l=12.1u
xcpz13 pzin csaout cap_cmim w=12.1u l=12.1u
xcpz14 pzin csaout cap_cmim w=12.1u l=12.1u
xcpz15 pzin csaout cap_cmim w=12.1u l=12.1u
xcpz16 pzin csaout cap_cmim w=12.1u l=12.1u
xcpz17 pzin csaout cap_cmim w=12.1u l=12.1u
xcpz18 pzin csaout cap_cmim w=12.1u l=12.1u
xcpz19 pzin csaout cap_cmim w=12.1u l=12.1u
xcpz20 pzin csaout cap_cmim w=12.1u l=12.1u

* FEEDBACK, RD || C2
* C2 alone carries the MIM spread of the gain, so its size is the centring knob: 0.750 pF
* leaves equal room at slow and fast with the extracted front end. A 1% smaller C2 raises
* the gain by only 0.33%, because the shorter Rd C2 time constant lowers the shaped peak.
xc2 pzin gfb cap_cmim w=22.30u l=22.30u
* Rd = 1.22 MOhm in twelve segments, so the line capacitance of the poly is simulated
xrd1  pzin rd1  vss rppd w=0.5u l=197.5u b=0
xrd2  rd1  rd2  vss rppd w=0.5u l=197.5u b=0
xrd3  rd2  rd3  vss rppd w=0.5u l=197.5u b=0
xrd4  rd3  rd4  vss rppd w=0.5u l=197.5u b=0
xrd5  rd4  rd5  vss rppd w=0.5u l=197.5u b=0
xrd6  rd5  rd6  vss rppd w=0.5u l=197.5u b=0
xrd7  rd6  rd7  vss rppd w=0.5u l=197.5u b=0
xrd8  rd7  rd8  vss rppd w=0.5u l=197.5u b=0
xrd9  rd8  rd9  vss rppd w=0.5u l=197.5u b=0
xrd10 rd9  rd10 vss rppd w=0.5u l=197.5u b=0
xrd11 rd10 rd11 vss rppd w=0.5u l=197.5u b=0
xrd12 rd11 gfb  vss rppd w=0.5u l=197.5u b=0

* BIAS
xmbias ib ib vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 5 uA reference
xmtail1 tail ib vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; tail, 4 x 5 uA for white noise
xmtail2 tail ib vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtail3 tail ib vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtail4 tail ib vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsink gout ib vss vss sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 40 uA, eight units, also sinks the shaper input current

* INPUT PAIR AND MIRROR
* NMOS pair because both inputs sit near vdd - 0.8 V. The reference side takes vrefpz
* through the filter in the bias block, so the replica's noise stays off pzin.
xmin1 d1 pzin tail vss sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u    ; weak inversion, area for 1/f noise
xmin2 d2 vreff tail vss sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmld1 d1 d1 vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u     ; low gm for noise, 0.3 V left to the pair at fast
xmld2 d2 d1 vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* OUTPUT STAGE
xmout gout d2 vdd vdd sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u      ; pull-up, gm for the second pole
xcc ccz gout cap_cmim w=16.3u l=16.3u                                                        ; Miller, 0.4 pF
xrz d2 ccz vss rppd w=0.5u l=3.9u b=0                                                        ; 2.1 kOhm, about 1/gm of the output device

* VREF_PZ REPLICA
* Four fingers of the CSA input transistor at its current density (3.75 uA a finger), so
* that pzin sits at the CSA input level and Mpz sees the drain voltage of Mf.
xmrep vrefpz vrefpz vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 15 uA from three 5 uA sinks
xmrs1 vrefpz ib vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrs2 vrefpz ib vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrs3 vrefpz ib vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends pz_gain
