Galdre function, three tester steps through the injection capacitor, strobed by the sequencer
.include spice/channel.sp
.include benches/common_tester.inc
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50
* threshold near 4 fC above the baseline
vth0 vth0 0 1.0
rth vth0 vth 50
* vinj_lo is moved only while inj is low: 10 fC, 1 fC, 10 fC
vlo0 vlo0 0 pwl(0 1.2 40u 1.2 40.1u 1.38 80u 1.38 80.1u 1.2)
rlo vlo0 vinj_lo 50

* TESTER LOGIC
* 10 MHz clock with edges of about 5 ns, made smooth rather than from a pulse source,
* whose four breakpoints a period took the extracted channel past 20 CPU minutes. The
* bridge samples it at the analog time points, so the step ceiling stays below half a
* period and no edge is lost.
bclk clk 0 v = {vddd/2}*(1 - tanh(7*cos(6.283185307e7*time)))
* reset, one start and strobes 10 us high every 40 us, so each return edge settles
* before the next step; the sequencer passes three of them to inj
vreset rst_n 0 pwl(0 0 1.013u 0 1.018u {vddd})
vstart start 0 pwl(0 0 2.037u 0 2.042u {vddd} 3.037u {vddd} 3.042u 0)
vstrobe strobe 0 pulse(0 {vddd} 5u 5n 5n 10u 40u)
vcount1 count_one 0 {vddd}
vcount0 count_zero 0 0

* SEQUENCER IN ICARUS
* A single threshold at half of vddd: a band between in_low and in_high passes X on every
* edge, which Icarus counts as two rising edges.
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=5n t_fall=5n
* The RTL's outputs leave d_cosim 30 ns after they change, more than the step ceiling.
* With the default 1 ns, d_cosim cuts the analog step back to each output change after
* Icarus has already advanced, and the shim reports that as an error ("time reversal").
.model sequencer_rtl d_cosim simulation="ivlng" delay=30n sim_args=["$ROOT/build/sequencer/sequencer.vvp"]
abridge_in [clk rst_n start strobe count_zero count_zero count_zero count_zero count_zero
+ count_zero count_zero count_zero count_one count_one hit]
+ [d_clk d_rst_n d_start d_strobe d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_hit] logic_in
asequencer [d_clk d_rst_n d_start d_strobe d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_hit]
+ [d_inj d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done] sequencer_rtl
abridge_out [d_inj d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done]
+ [inj_drive c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] logic_out
rinj inj_drive inj 50

* TEST MODE, NO DETECTOR
.include benches/nodeset.inc
xchannel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd 0 channel
cload out 0 1p

.control
* A failed Newton solution falls back to a 50 ms transient with all sources on, which
* settles the millisecond filters and the holder (the start-up limit is 50 ms). The design
* notes keep the other fallbacks tried ("DC operating points after the changes").
optran 1 1 1 10u 50m 0
echo "galdre: long transient operating point"
save v(out) v(hit) v(vddd) v(inj) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 20n 150u 0 25n
set wr_vecnames
set wr_singlescale
wrdata function.txt v(out) v(hit) v(vddd) v(inj) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
