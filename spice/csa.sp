.subckt csa in out fb vgf nbias pbias vcas vdd vss

* INPUT
xm1 fold in vdd vdd sg13_hv_pmos w=800u l=0.5u ng=80 as=155p ad=152p ps=851u pd=830.4u  ; 10u fingers, 300 uA, gm against Cg for 3 pF

* FOLDING SINK
xms1 fold nbias vss vss sg13_hv_nmos w=20u l=8u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u  ; 7 x 50 uA, long L for low gm and flicker
xms2 fold nbias vss vss sg13_hv_nmos w=20u l=8u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xms3 fold nbias vss vss sg13_hv_nmos w=20u l=8u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xms4 fold nbias vss vss sg13_hv_nmos w=20u l=8u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xms5 fold nbias vss vss sg13_hv_nmos w=20u l=8u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xms6 fold nbias vss vss sg13_hv_nmos w=20u l=8u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xms7 fold nbias vss vss sg13_hv_nmos w=20u l=8u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* CASCODE AND LOAD
xmc out vcas fold vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; 50 uA, fold pole far above the loop
xml out pbias vdd vdd sg13_hv_pmos w=600u l=4u ng=60 as=117p ad=114p ps=643.4u pd=622.8u  ; 50 uA, wide for Vsd,sat, L for gain

* FEEDBACK
* Cf and Mf hang from fb, which the channel ties to out, so the loop can be opened there.
* Mf's well is on out, like the wells of the Mpz units, so that one well can hold the
* matched row without joining fb to out.
xcf fb in cap_cmim w=12.1u l=12.1u  ; fixed unit, 221.6 fF
xmf in vgf fb out sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; fixed unit

.ends
