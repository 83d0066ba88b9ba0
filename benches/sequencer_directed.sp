Galdre sequencer, directed runs of the RTL in d_cosim with tester waveforms
.param vddd=1.2

* TESTER
vsupd vddd 0 {vddd}
vclk clk 0 pulse(0 {vddd} 50n 5n 5n 45n 100n)
vrst rst_n 0 pwl(0 0 1.013u 0 1.018u {vddd})

* Three strobes in the first run, then one. Bit 1 falls during the first run, which must
* keep the count sampled at its start.
vcount9 sc9 0 0
vcount8 sc8 0 0
vcount7 sc7 0 0
vcount6 sc6 0 0
vcount5 sc5 0 0
vcount4 sc4 0 0
vcount3 sc3 0 0
vcount2 sc2 0 0
vcount1 sc1 0 pwl(0 {vddd} 40u {vddd} 40.005u 0)
vcount0 sc0 0 {vddd}

* First run at 15.037 us, a restart attempt at 100.013 us that must be ignored, second run
* at 270.043 us after the first one's done
vstart start 0 pwl(0 0
+ 15.037u 0 15.042u {vddd} 16.037u {vddd} 16.042u 0
+ 100.013u 0 100.018u {vddd} 101.013u {vddd} 101.018u 0
+ 270.043u 0 270.048u {vddd} 271.043u {vddd} 271.048u 0)

* 10 us strobes every 60 us from 10 us, the first one high at start, and one more 30 us
* after the last counted one; in the second run a 1 us strobe and an extra one
vstrobe strobe 0 pwl(0 0
+ 10u 0 10.005u {vddd} 20u {vddd} 20.005u 0
+ 70.031u 0 70.036u {vddd} 80.031u {vddd} 80.036u 0
+ 130.062u 0 130.067u {vddd} 140.062u {vddd} 140.067u 0
+ 190.087u 0 190.092u {vddd} 200.087u {vddd} 200.092u 0
+ 230.087u 0 230.092u {vddd} 240.087u {vddd} 240.092u 0
+ 290.071u 0 290.076u {vddd} 291.071u {vddd} 291.076u 0
+ 310.071u 0 310.076u {vddd} 311.071u {vddd} 311.076u 0
+ 350.019u 0 350.024u {vddd} 351.019u {vddd} 351.024u 0)

* Six hits in the first run's window and one after its done; in the second run one before
* the strobe, one about 4.9 us after its inj rise and one after its done
vhit hit 0 pwl(0 0
+ 40.011u 0 40.016u {vddd} 40.511u {vddd} 40.516u 0
+ 75.023u 0 75.028u {vddd} 75.523u {vddd} 75.528u 0
+ 120.041u 0 120.046u {vddd} 120.541u {vddd} 120.546u 0
+ 195.019u 0 195.024u {vddd} 195.519u {vddd} 195.524u 0
+ 215.007u 0 215.012u {vddd} 215.507u {vddd} 215.512u 0
+ 245.003u 0 245.008u {vddd} 245.503u {vddd} 245.508u 0
+ 255.013u 0 255.018u {vddd} 255.513u {vddd} 255.518u 0
+ 280.017u 0 280.022u {vddd} 280.517u {vddd} 280.522u 0
+ 295.247u 0 295.252u {vddd} 295.747u {vddd} 295.752u 0
+ 343.029u 0 343.034u {vddd} 343.529u {vddd} 343.534u 0)

* SEQUENCER IN ICARUS
* A single threshold at half the supply, because a band between in_low and in_high hands
* Icarus an X on every edge, which it counts as two rising edges.
.model tester_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
.model sequencer_model d_cosim simulation="ivlng" sim_args=["sequencer_cosim.vvp"]

ainputs [clk rst_n start strobe sc9 sc8 sc7 sc6 sc5 sc4 sc3 sc2 sc1 sc0 hit]
+ [d_clk d_rst_n d_start d_strobe d_sc9 d_sc8 d_sc7 d_sc6 d_sc5 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0 d_hit]
+ tester_in
asequencer [d_clk d_rst_n d_start d_strobe d_sc9 d_sc8 d_sc7 d_sc6 d_sc5 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0 d_hit]
+ [d_inj d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done
+ d_edge15 d_edge14 d_edge13 d_edge12 d_edge11 d_edge10 d_edge9 d_edge8
+ d_edge7 d_edge6 d_edge5 d_edge4 d_edge3 d_edge2 d_edge1 d_edge0]
+ sequencer_model
aoutputs [d_inj d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done
+ d_edge15 d_edge14 d_edge13 d_edge12 d_edge11 d_edge10 d_edge9 d_edge8
+ d_edge7 d_edge6 d_edge5 d_edge4 d_edge3 d_edge2 d_edge1 d_edge0]
+ [inj count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done
+ edge15 edge14 edge13 edge12 edge11 edge10 edge9 edge8 edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0]
+ logic_out

.control
set num_threads=1
save v(vddd) v(clk) v(rst_n) v(start) v(strobe)
+ v(sc9) v(sc8) v(sc7) v(sc6) v(sc5) v(sc4) v(sc3) v(sc2) v(sc1) v(sc0) v(hit) v(inj) v(done)
+ v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
+ v(edge15) v(edge14) v(edge13) v(edge12) v(edge11) v(edge10) v(edge9) v(edge8)
+ v(edge7) v(edge6) v(edge5) v(edge4) v(edge3) v(edge2) v(edge1) v(edge0)
tran 5n 360u 0 50n
set wr_vecnames
set wr_singlescale
wrdata sequencer_directed.txt v(vddd) v(clk) v(rst_n) v(start) v(strobe)
+ v(sc9) v(sc8) v(sc7) v(sc6) v(sc5) v(sc4) v(sc3) v(sc2) v(sc1) v(sc0) v(hit) v(inj) v(done)
+ v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
+ v(edge15) v(edge14) v(edge13) v(edge12) v(edge11) v(edge10) v(edge9) v(edge8)
+ v(edge7) v(edge6) v(edge5) v(edge4) v(edge3) v(edge2) v(edge1) v(edge0)
.endc
.end
