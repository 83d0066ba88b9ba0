.subckt csa in out fb vgf ib vdd vss

* BIAS
xmb ib ib vss vss sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; ib diode, 2 sink fingers
xmbl vbp ib vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 sink finger, 5 uA
xmpd vbp vbp vdd vdd sg13_hv_pmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  ; 1/10 of the load
xmp3 vcas vbp vdd vdd sg13_hv_pmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  ; 5 uA
xmcc vcas vcas tail vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; cascode current density
xmcs tail tail vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; sets the sink drain near its Vgs

* BIAS FILTERS
* The mirror gates are filtered because the 25:1 and 10:1 ratios multiply the diode noise,
* which otherwise doubles the ENC. The thermal noise of the 44 MOhm filter resistor
* itself must stay out of the shaper band too, so the capacitors are large (corner 120 Hz).
xrn1 ib rn1 vss rhigh w=0.5u l=1500u b=0  ; 10 x 4 Mohm
xrn2 rn1 rn2 vss rhigh w=0.5u l=1500u b=0
xrn3 rn2 rn3 vss rhigh w=0.5u l=1500u b=0
xrn4 rn3 rn4 vss rhigh w=0.5u l=1500u b=0
xrn5 rn4 rn5 vss rhigh w=0.5u l=1500u b=0
xrn6 rn5 rn6 vss rhigh w=0.5u l=1500u b=0
xrn7 rn6 rn7 vss rhigh w=0.5u l=1500u b=0
xrn8 rn7 rn8 vss rhigh w=0.5u l=1500u b=0
xrn9 rn8 rn9 vss rhigh w=0.5u l=1500u b=0
xrn10 rn9 bias_n vss rhigh w=0.5u l=1500u b=0
xcn1 bias_n vss cap_cmim w=100u l=100u  ; 2 x 15 pF
xcn2 bias_n vss cap_cmim w=100u l=100u
xrp1 vbp rp1 vss rhigh w=0.5u l=1500u b=0
xrp2 rp1 rp2 vss rhigh w=0.5u l=1500u b=0
xrp3 rp2 rp3 vss rhigh w=0.5u l=1500u b=0
xrp4 rp3 rp4 vss rhigh w=0.5u l=1500u b=0
xrp5 rp4 rp5 vss rhigh w=0.5u l=1500u b=0
xrp6 rp5 rp6 vss rhigh w=0.5u l=1500u b=0
xrp7 rp6 rp7 vss rhigh w=0.5u l=1500u b=0
xrp8 rp7 rp8 vss rhigh w=0.5u l=1500u b=0
xrp9 rp8 rp9 vss rhigh w=0.5u l=1500u b=0
xrp10 rp9 bias_p vss rhigh w=0.5u l=1500u b=0
xcp1 vdd bias_p cap_cmim w=100u l=100u
xcp2 vdd bias_p cap_cmim w=100u l=100u

* INPUT
xm1 fold in vdd vdd sg13_hv_pmos w=800u l=0.5u ng=80 as=155p ad=152p ps=851u pd=830.4u  ; 10u fingers, 300 uA, gm against Cg for 3 pF

* FOLDING SINK
xms1 fold bias_n vss vss sg13_hv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u  ; 7 x 50 uA, long L for low gm
xms2 fold bias_n vss vss sg13_hv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xms3 fold bias_n vss vss sg13_hv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xms4 fold bias_n vss vss sg13_hv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xms5 fold bias_n vss vss sg13_hv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xms6 fold bias_n vss vss sg13_hv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xms7 fold bias_n vss vss sg13_hv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* CASCODE AND LOAD
xmc out vcas fold vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; 50 uA, fold pole far above the loop
xml out bias_p vdd vdd sg13_hv_pmos w=600u l=4u ng=60 as=117p ad=114p ps=643.4u pd=622.8u  ; 50 uA, wide for Vsd,sat, L for gain

* FEEDBACK
* Cf and Mf hang from fb, which the channel ties to out, so the loop can be opened there.
xcf fb in cap_cmim w=12.1u l=12.1u  ; fixed unit, 221.6 fF
xmf in vgf fb fb sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; fixed unit, well on its source

.ends
