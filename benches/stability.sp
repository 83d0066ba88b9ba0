Galdre channel, loop gains of the CSA, gain stage, shaper and baseline holder
.include spice/channel.sp
.include benches/common_tester.inc
vbl0 vbl0 0 0.8
rbl vbl0 vbl 50
vth0 vth0 0 2.5
rth vth0 vth 50
vlo0 vlo0 0 1.2
rlo vlo0 vinj_lo 50
vstrobe inj0 0 0
rstrobe inj0 inj 50

* DETECTOR, REMOVED FOR THE TEST-MODE RUN
cdet in 0 3p
* starting point of the operating point, as in benches/nodeset.inc. With the bias leaf drawn
* and no seeds on iref and pdiode, Newton, gmin and source stepping fail at slow and each of
* the ten analyses falls back to a 50 ms transient.
.nodeset v(in)={vdd-0.7} v(csaout)={vdd-0.7}
.nodeset v(nbias)=1.3 v(pbias)={vdd-0.8} v(vcas)=2.1 v(vreff)={vdd-0.7}
.nodeset v(shaper_vr)={0.8+0.88*(vdd-1.5)} v(inj_plate)=1.4
.nodeset v(vint)=0.8
.nodeset v(iref)=0.95 v(pdiode)={vdd-1.1}
* With the shaper extracted, every solution failed at tt and the 50 ms transient left the
* CSA 20 dB short of its loop gain at 1 kHz, until pzin, gout and out were seeded too.
.nodeset v(pzin)={vdd-0.7} v(gout)={vdd-0.7} v(out)=0.8

* CHANNEL WITH A PROBE IN EACH LOOP
* The blocks are wired as in the channel, but the CSA feedback, the gain-stage feedback
* and the holder input each pass through a probe source for Middlebrook's double injection.
xbias iref pdiode vrefpz vreff vgf nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj vdd 0 bias
xfe in csaout csafb pzin gout gfb vrefpz vreff vgf nbias pbias vcas ibgain vdd 0 front_end
xshaper gout out vrefpz vbl ibshaper shaper_sum shaper_vr shaper_vrdiv shaper_vbuf vdd 0 shaper
xblh blhin vbl pzin vint ibblh vdd 0 blh
xdisc out vth hit ibdisc vdd vddd 0 discriminator
xinj in inj_plate inj vinj_hi vinj_lo ibinj vdd vddd 0 injection
cload out 0 1p

xwires in pzin gout out vrefpz vreff vgf hit nbias pbias vcas ibgain ibshaper ibdisc ibblh ibinj 0 wire_loads

vpcsa csafb csaout dc 0 ac 0
ipcsa 0 csaout dc 0 ac 0
vpgain gfb gout dc 0 ac 0
ipgain 0 gout dc 0 ac 0
vpblh blhin out dc 0 ac 0
ipblh 0 out dc 0 ac 0
* test currents into the positive inputs of the shaper amplifiers
ipshp 0 shaper_vr dc 0 ac 0
ipbuf 0 shaper_vrdiv dc 0 ac 0

.control
* A failed Newton solution falls back to a 50 ms transient with all sources on, which
* settles the millisecond filters and the holder (the start-up limit is 50 ms). The design
* notes keep the other fallbacks tried ("DC operating points after the changes").
optran 1 1 1 10u 50m 0
echo "galdre: long transient operating point"
* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) from a voltage and a current injection
* at a break from node x (driver) to node y (feedback side)

* CSA, DETECTOR ATTACHED
alter vpcsa acmag = 1
ac dec 20 1k 1g
let vx = v(csaout)
let vy = v(csafb)
alter vpcsa acmag = 0
alter ipcsa acmag = 1
ac dec 20 1k 1g
let iy = -i(vpcsa)
let tv = -ac1.vx/ac1.vy
let ti = (1 - iy)/iy
let tcsa = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tcsa)
let tph = 180/pi*cph(tcsa)
meas ac csa_fu_det when tdb=0 fall=1
meas ac csa_ph_det find tph when tdb=0 fall=1
* The loop gain well below unity shows that the probe opens the loop in the extracted cells:
* for the CSA about 30 dB at 1 kHz against 33 dB on the schematic at tt (design notes, R11);
* each other loop measures its own below.
meas ac csa_loop_gain_1khz_db find tdb at=1e3
let pm = 180 + csa_ph_det - 360*floor((csa_ph_det + 180)/360)
set pm_csa_det = "$&pm"
alter ipcsa acmag = 0

* CSA, TEST MODE
alter cdet c = 1e-18
alter vpcsa acmag = 1
ac dec 20 1k 1g
let vx = v(csaout)
let vy = v(csafb)
alter vpcsa acmag = 0
alter ipcsa acmag = 1
ac dec 20 1k 1g
let iy = -i(vpcsa)
let tv = -ac3.vx/ac3.vy
let ti = (1 - iy)/iy
let tcsa = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tcsa)
let tph = 180/pi*cph(tcsa)
meas ac csa_fu_tm when tdb=0 fall=1
meas ac csa_ph_tm find tph when tdb=0 fall=1
let pm = 180 + csa_ph_tm - 360*floor((csa_ph_tm + 180)/360)
set pm_csa_tm = "$&pm"
alter ipcsa acmag = 0
alter cdet c = 3p

* GAIN STAGE
alter vpgain acmag = 1
ac dec 20 1k 1g
let vx = v(gout)
let vy = v(gfb)
alter vpgain acmag = 0
alter ipgain acmag = 1
ac dec 20 1k 1g
let iy = -i(vpgain)
let tv = -ac5.vx/ac5.vy
let ti = (1 - iy)/iy
let tgain = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tgain)
let tph = 180/pi*cph(tgain)
meas ac gain_fu when tdb=0 fall=1
meas ac gain_ph find tph when tdb=0 fall=1
meas ac gain_loop_gain_1khz_db find tdb at=1e3
let pm = 180 + gain_ph - 360*floor((gain_ph + 180)/360)
set pm_gain = "$&pm"
alter ipgain acmag = 0

* BASELINE HOLDER
alter vpblh acmag = 1
ac dec 20 10m 1meg
let vx = v(out)
let vy = v(blhin)
alter vpblh acmag = 0
alter ipblh acmag = 1
ac dec 20 10m 1meg
let iy = -i(vpblh)
let tv = -ac7.vx/ac7.vy
let ti = (1 - iy)/iy
let tblh = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tblh)
let tph = 180/pi*cph(tblh)
meas ac blh_fu when tdb=0 fall=1
set blh_unity = "$&blh_fu"
meas ac blh_ph find tph when tdb=0 fall=1
meas ac blh_loop_gain_1hz_db find tdb at=1
let pm = 180 + blh_ph - 360*floor((blh_ph + 180)/360)
set pm_blh = "$&pm"
alter ipblh acmag = 0

* SHAPER AMPLIFIERS
* With a test current on the positive input, the negative input follows it by
* h = T/(1 + T), so T = h/(1 - h) for a purely differential amplifier.
alter ipshp acmag = 1
ac dec 20 1k 1g
let h = v(shaper_sum)/v(shaper_vr)
let tshp = h/(1 - h)
let tdb = db(tshp)
let tph = 180/pi*cph(tshp)
meas ac shp_fu when tdb=0 fall=1
meas ac shp_ph find tph when tdb=0 fall=1
meas ac shaper_filter_loop_gain_1khz_db find tdb at=1e3
let pm = 180 + shp_ph - 360*floor((shp_ph + 180)/360)
set pm_shp = "$&pm"
alter ipshp acmag = 0
alter ipbuf acmag = 1
ac dec 20 1k 1g
let h = v(shaper_vbuf)/v(shaper_vrdiv)
let tbuf = h/(1 - h)
let tdb = db(tbuf)
let tph = 180/pi*cph(tbuf)
meas ac buf_fu when tdb=0 fall=1
meas ac buf_ph find tph when tdb=0 fall=1
meas ac shaper_buffer_loop_gain_1khz_db find tdb at=1e3
let pm = 180 + buf_ph - 360*floor((buf_ph + 180)/360)
set pm_buf = "$&pm"

let csa_pm_deg = $pm_csa_det
if $pm_csa_tm < $pm_csa_det
  let csa_pm_deg = $pm_csa_tm
end
let shaper_pm_deg = $pm_shp
if $pm_buf < $pm_shp
  let shaper_pm_deg = $pm_buf
end
echo "csa_pm_detector_deg = $pm_csa_det"
echo "csa_pm_testmode_deg = $pm_csa_tm"
echo "csa_pm_deg = $&csa_pm_deg"
echo "gain_pm_deg = $pm_gain"
echo "shaper_filter_pm_deg = $pm_shp"
echo "shaper_buffer_pm_deg = $pm_buf"
echo "shaper_pm_deg = $&shaper_pm_deg"
echo "blh_pm_deg = $pm_blh"
echo "blh_unity_hz = $blh_unity"
.endc
.end
