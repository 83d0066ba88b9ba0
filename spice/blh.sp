* Baseline holder of the Galdre channel

.subckt blh out vbl pzin vint ib vdd vss

* BIAS DIVIDER, 1 UA TO 10 NA AND 2 NA
* All bias devices are long and in weak inversion. Ratios come from finger counts and,
* for the 2 nA tail, from a stack of five series devices.
xmnb0 ib ib vss vss sg13_hv_nmos w=10u l=10u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u     ; ten 100 nA fingers
xmnb1 pb ib vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; 100 nA
xmpb0 pb pb vdd vdd sg13_hv_pmos w=10u l=10u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u      ; ten 10 nA fingers
xmpt2 tail2 pb vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; 10 nA output tail
xmpt1a t1a pb vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; 2 nA input tail, five in series
xmpt1b t1b pb t1a vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpt1c t1c pb t1b vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpt1d t1d pb t1c vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpt1e tail1 pb t1d vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INTEGRATING TRANSCONDUCTOR
* Symmetric OTA with a 6:1 division at the output, so the integrator sees about 4.5 nS.
* Its input offset is the held baseline's. Every device runs in weak inversion, so each
* one's threshold mismatch reaches out nearly one to one, and the areas below hold the
* holder's share of the threshold dispersion to 1.35 mV sigma. The pair is drawn as two
* fingers a side, ABBA, and each NMOS mirror as six diode units and one output unit of
* one size.
xmi1 d1 out tail1 vdd sg13_hv_pmos w=14u l=14u ng=2 as=4.76p ad=4.76p ps=29.36u pd=29.36u     ; 0.32 mV sigma Vt
xmi2 d2 vbl tail1 vdd sg13_hv_pmos w=14u l=14u ng=2 as=4.76p ad=4.76p ps=29.36u pd=29.36u
xmd1 d1 d1 vss vss sg13_hv_nmos w=24u l=20u ng=6 as=8.16p ad=8.16p ps=52.08u pd=52.08u       ; six 4u/20u units, 0.32 mV
xmd2 d2 d2 vss vss sg13_hv_nmos w=24u l=20u ng=6 as=8.16p ad=8.16p ps=52.08u pd=52.08u
xmn1 p3 d1 vss vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u               ; one unit, 0.78 mV, the largest share
xmn2 vint d2 vss vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp3 p3 p3 vdd vdd sg13_hv_pmos w=5u l=25u as=1.7p ad=1.7p ps=10.68u pd=10.68u               ; 0.40 mV
xmp4 vint p3 vdd vdd sg13_hv_pmos w=5u l=25u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* INTEGRATOR, 6.5 PF
* Returned to vbl, so vint starts near its working point at power-up.
xcint vint vbl cap_cmim w=65.8u l=65.8u   ; 44 Hz loop unity gain at tt with the long output stage

* OUTPUT TRANSCONDUCTOR, +-10 NA INTO PZIN
* Every device of this stage is long enough to run in strong inversion at 5 nA. Its
* current noise, which flows into pzin, is then about a third of the shot noise it
* had in weak inversion, and the range is still the whole 10 nA tail.
xmo1 d5 vint tail2 vdd sg13_hv_pmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; gm/Id near 7 at 5 nA
xmo2 d6 vbl tail2 vdd sg13_hv_pmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd5 d5 d5 vss vss sg13_hv_nmos w=0.5u l=200u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; 1:1 mirrors to pzin, gm/Id near 7
xmd6 d6 d6 vss vss sg13_hv_nmos w=0.5u l=200u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn5 pzin d5 vss vss sg13_hv_nmos w=0.5u l=200u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; sinks when out is high
xmn6 p7 d6 vss vss sg13_hv_nmos w=0.5u l=200u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp7 p7 p7 vdd vdd sg13_hv_pmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp6 pzin p7 vdd vdd sg13_hv_pmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; sources when out is low

.ends blh
