Furca integrator 1 loop gain at the trim extremes, in both resets and at the end of the calibration ramp
.include $ROOT/spice/furca_int1.spice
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

* integrator 1 with the probe between its OTA and its output
xint1 vdd 0 vcm iin sum out ota sum2 ibias en rst cal t0 t1 t2 t3 furca_int1
vprobe ota out 0 ac 0
iprobe 0 ota 0 ac 0

* dc feedback and level shift that set the operating point, open above a few hertz
lhold out hold 1g
vhold hold sum 0

* trim code and reset
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vrst rst 0 0
vcal cal 0 0

* photodiode and main dac
cpd iin 0 2p
rpd iin 0 1g
cdac sum 0 50f

* resonator leg from a held y2, vcmb from the follower
vy2 y2 0 0.7
vcmb vcmb 0 0.7
xres vdd 0 vcm vcmb y2 sum inverted inverted ibiasr en furca_resonator

* integrator 2 summing node and comparator mux
xr2 out sum2 0 sky130_fd_pr__res_high_po w=0.69 l=131.6
vsum2 sum2 0 0.7
cmux out 0 30f

.control
* one thread a run
set num_threads=1
save ota out sum vcm ibias xint1.xota.tail vdd vprobe#branch
op
let vsd = v(vdd) - v(xint1.xota.tail)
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

* reset in calibration, code 7, photodiode parked, strong reset switch on
alter vcal dc = $vdv
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e3 1e10
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e10
let t = -1/(1 - 1/(2*(ac7.i(vprobe)*ac8.v(ota) - ac7.v(ota)*ac8.i(vprobe)) + ac7.v(ota) + ac8.i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_calreset_hz when tdb=0 fall=last
meas ac phase_calreset_deg find tph when tdb=0 fall=last
let pm_calreset = 180 + phase_calreset_deg
let ugf_calreset_mhz = ugf_calreset_hz/1e6
echo "pm_calreset_deg = $&pm_calreset"
echo "ugf_calreset_mhz = $&ugf_calreset_mhz"
set pm4 = $&pm_calreset
set ugf4 = $&ugf_calreset_mhz
let gain_calreset = db(ac7.v(ota)/(ac7.v(sum) - ac7.v(vcm)))
let gain_calreset_db = gain_calreset[0]
echo "gain_calreset_db = $&gain_calreset_db"
set gain4 = $&gain_calreset_db

* integrating at the end of the calibration ramp, y1 held 0.45 V below vcm, code 7, photodiode parked
alter vrst dc = 0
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
let t = -1/(1 - 1/(2*(ac9.i(vprobe)*ac10.v(ota) - ac9.v(ota)*ac10.i(vprobe)) + ac9.v(ota) + ac10.i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_ramp_hz when tdb=0 fall=last
meas ac phase_ramp_deg find tph when tdb=0 fall=last
let pm_ramp = 180 + phase_ramp_deg
let ugf_ramp_mhz = ugf_ramp_hz/1e6
echo "pm_ramp_deg = $&pm_ramp"
echo "ugf_ramp_mhz = $&ugf_ramp_mhz"
set pm5 = $&pm_ramp
set ugf5 = $&ugf_ramp_mhz
let gain_ramp = db(ac9.v(ota)/(ac9.v(sum) - ac9.v(vcm)))
let gain_ramp_db = gain_ramp[0]
echo "gain_ramp_db = $&gain_ramp_db"
set gain5 = $&gain_ramp_db

* worst case
compose pms values $pm1 $pm2 $pm3 $pm4 $pm5
compose ugfs values $ugf1 $ugf2 $ugf3 $ugf4 $ugf5
compose gains values $gain1 $gain2 $gain3 $gain4 $gain5
let pm_deg = vecmin(pms)
let ugf_mhz = vecmin(ugfs)
let gain_db = vecmin(gains)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_db"
.endc
.end
