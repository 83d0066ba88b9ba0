Galdre sequencer, threshold scan of the channel model with the sequencer in d_cosim

* TESTER
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
iiref vdd iref 5u
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50
vhi0 vhi0 0 1.4
rhi vhi0 vinj_hi 50
vlo0 vlo0 0 {1.4-step}
rlo vlo0 vinj_lo 50
.include tester_sources.sp
rth vth0 vth 50

* DETECTOR WITH THE CHANNEL'S INPUT NOISE
* A seeded Gaussian current held for each step is white well past the shaper, and it is
* scaled so that the model's output noise equals the ENC of the noise deck.
cdet in 0 3p
ileakage in 0 20p
inoise in 0 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)

.include channel_instance.sp
cload out 0 1p

* TESTER LOGIC
* 10 MHz clock with edges of about 5 ns from a smooth source: a pulse source's four
* breakpoints a period cost several times the scan's time points. The step ceiling, the
* noise step, stays below half a period, so the bridge sees every edge.
bclk clk 0 v = {vddd/2}*(1 - tanh(7*cos(6.283185307e7*time)))
vreset rst_n 0 pwl(0 0 1.013u 0 1.018u {vddd})
vstrobe strobe 0 pulse(0 {vddd} 20.031u 5n 5n {strobe_high} {strobe_period})

* SEQUENCER IN ICARUS
* A single threshold at half of vddd: a band between in_low and in_high passes X on every
* edge, which Icarus counts as two rising edges.
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=5n t_fall=5n
* The RTL's outputs leave d_cosim 100 ns after they change, more than the step ceiling.
* With the default 1 ns, d_cosim cuts the analog step back to each output change after
* Icarus has already advanced, and the run ends with "timestep too small".
.model sequencer_rtl d_cosim simulation="ivlng" delay=100n sim_args=["sequencer.vvp"]
abridge_in [clk rst_n start strobe n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 hit]
+ [d_clk d_rst_n d_start d_strobe d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_hit] logic_in
asequencer [d_clk d_rst_n d_start d_strobe d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_hit]
+ [d_inj d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done] sequencer_rtl
abridge_out [d_inj d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done]
+ [inj_drive c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] logic_out
rinj inj_drive inj 50

.csparam noise_step={noise_step}
.csparam stop={stop}

.control
set wr_vecnames
set wr_singlescale
save v(vddd) v(vth) v(out) v(inj) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 100n $&stop 0 $&noise_step
* every 100 ns is enough for the counts and the pulse heights, and keeps the table small
linearize v(vddd) v(vth) v(out) v(inj) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
wrdata sequencer_scurve.txt v(vddd) v(vth) v(out) v(inj) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
