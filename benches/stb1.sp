Furca integrator 1 loop gain at the trim extremes, in reset and at the end of the calibration ramp
.include $ROOT/spice/furca_resonator.spice

vsup vdd 0 {vdd}
vcmsrc vcmdiv 0 0.7
rcm vcmdiv vcm 30k
ccm vcm 0 2p
ibias ibias 0 10u
rbias ibias 0 10meg
ibiasr ibiasr 0 10u
rbiasr ibiasr 0 10meg
ven en 0 {vdd}

* integrator 1 rebuilt around the probe, because its loop has no port where a probe can go
xota vdd 0 vcm sum ota ibias en furca_ota
vprobe ota out 0 ac 0
iprobe 0 ota 0 ac 0
xtrim sum out vcm t0 t1 t2 t3 vdd 0 furca_trim1
xmrn sum rst out 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrp sum rstb out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn iin vdd sum 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp iin 0 sum vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn iin 0 parked 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpp iin vdd parked vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpark parked sum2 0 sky130_fd_pr__res_high_po w=0.69 l=62.6
cw_sum sum 0 20f
cw_out out 0 20f

* dc feedback and level shift that set the operating point, open above a few hertz
lhold out hold 1g
vhold hold sum 0

* trim code and reset
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

* photodiode and main dac
cpd iin 0 2p
rpd iin 0 1g
cdac sum 0 50f

* resonator leg from a held y2, vcmb from the follower
vy2 y2 0 0.7
vcmb vcmb 0 0.7
xres vdd 0 vcm vcmb y2 sum ibiasr en furca_resonator

* integrator 2 summing node and comparator mux
xr2 out sum2 0 sky130_fd_pr__res_high_po w=0.69 l=131.6
vsum2 sum2 0 0.7
cmux out 0 30f

.control
save ota out sum vcm ibias xota.tail vdd vprobe#branch
op
let vsd = v(vdd) - v(xota.tail)
echo "tail_vsd_v = $&vsd"
let vbias = v(ibias)
echo "ibias_v = $&vbias"
set vdv = $&v(vdd)

* integrating, code 0
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e3 1e10
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e10
let t = -1/(1 - 1/(2*(ac1.i(vprobe)*ac2.v(ota) - ac1.v(ota)*ac2.i(vprobe)) + ac1.v(ota) + ac2.i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_code0_hz when tdb=0 fall=last
meas ac phase_code0_deg find tph when tdb=0 fall=last
let pm_code0 = 180 + phase_code0_deg
let ugf_code0_mhz = ugf_code0_hz/1e6
echo "pm_code0_deg = $&pm_code0"
echo "ugf_code0_mhz = $&ugf_code0_mhz"
set pm1 = $&pm_code0
set ugf1 = $&ugf_code0_mhz
let gain_code0 = db(ac1.v(ota)/(ac1.v(sum) - ac1.v(vcm)))
let gain_code0_db = gain_code0[0]
echo "gain_code0_db = $&gain_code0_db"
set gain1 = $&gain_code0_db

* integrating, code 15
alter vt0 dc = $vdv
alter vt1 dc = $vdv
alter vt2 dc = $vdv
alter vt3 dc = $vdv
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e3 1e10
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e10
let t = -1/(1 - 1/(2*(ac3.i(vprobe)*ac4.v(ota) - ac3.v(ota)*ac4.i(vprobe)) + ac3.v(ota) + ac4.i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_code15_hz when tdb=0 fall=last
meas ac phase_code15_deg find tph when tdb=0 fall=last
let pm_code15 = 180 + phase_code15_deg
let ugf_code15_mhz = ugf_code15_hz/1e6
echo "pm_code15_deg = $&pm_code15"
echo "ugf_code15_mhz = $&ugf_code15_mhz"
set pm2 = $&pm_code15
set ugf2 = $&ugf_code15_mhz
let gain_code15 = db(ac3.v(ota)/(ac3.v(sum) - ac3.v(vcm)))
let gain_code15_db = gain_code15[0]
echo "gain_code15_db = $&gain_code15_db"
set gain2 = $&gain_code15_db

* reset, code 7
alter vt3 dc = 0
alter vrst dc = $vdv
alter vrstb dc = 0
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e3 1e10
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e10
let t = -1/(1 - 1/(2*(ac5.i(vprobe)*ac6.v(ota) - ac5.v(ota)*ac6.i(vprobe)) + ac5.v(ota) + ac6.i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_reset_hz when tdb=0 fall=last
meas ac phase_reset_deg find tph when tdb=0 fall=last
let pm_reset = 180 + phase_reset_deg
let ugf_reset_mhz = ugf_reset_hz/1e6
echo "pm_reset_deg = $&pm_reset"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
set pm3 = $&pm_reset
set ugf3 = $&ugf_reset_mhz
let gain_reset = db(ac5.v(ota)/(ac5.v(sum) - ac5.v(vcm)))
let gain_reset_db = gain_reset[0]
echo "gain_reset_db = $&gain_reset_db"
set gain3 = $&gain_reset_db

* integrating at the end of the calibration ramp, y1 held 0.45 V below vcm, code 7
alter vrst dc = 0
alter vrstb dc = $vdv
alter vhold dc = -0.45
op
let yramp = v(out)
echo "y1_ramp_v = $&yramp"
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e3 1e10
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e10
let t = -1/(1 - 1/(2*(ac7.i(vprobe)*ac8.v(ota) - ac7.v(ota)*ac8.i(vprobe)) + ac7.v(ota) + ac8.i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_ramp_hz when tdb=0 fall=last
meas ac phase_ramp_deg find tph when tdb=0 fall=last
let pm_ramp = 180 + phase_ramp_deg
let ugf_ramp_mhz = ugf_ramp_hz/1e6
echo "pm_ramp_deg = $&pm_ramp"
echo "ugf_ramp_mhz = $&ugf_ramp_mhz"
set pm4 = $&pm_ramp
set ugf4 = $&ugf_ramp_mhz
let gain_ramp = db(ac7.v(ota)/(ac7.v(sum) - ac7.v(vcm)))
let gain_ramp_db = gain_ramp[0]
echo "gain_ramp_db = $&gain_ramp_db"
set gain4 = $&gain_ramp_db

* worst case
compose pms values $pm1 $pm2 $pm3 $pm4
compose ugfs values $ugf1 $ugf2 $ugf3 $ugf4
compose gains values $gain1 $gain2 $gain3 $gain4
let pm_deg = vecmin(pms)
let ugf_mhz = vecmin(ugfs)
let gain_db = vecmin(gains)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_db"
.endc
.end
