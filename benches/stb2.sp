Furca integrator 2 loop gain at the trim extremes, in reset with the photodiode parked and at the ends of the swing
.include $ROOT/spice/furca_int1.spice
.include $ROOT/spice/furca_int2.spice
.include $ROOT/spice/furca_resonator.spice

vsup vdd 0 {vdd}
vcmsrc vcmdiv 0 0.7
rcm vcmdiv vcm 30k
ccm vcm 0 2p
ibias ibias 0 10u
rbias ibias 0 10meg
ibias1 ibias1 0 10u
rbias1 ibias1 0 10meg
ibiasr ibiasr 0 10u
rbiasr ibiasr 0 10meg
ven en 0 {vdd}

* integrator 1 in reset drives y1 and parks the photodiode on demand
xint1 vdd 0 vcm iin sum1 y1 y1 sum ibias1 en vdd cal vdd vdd vdd 0 furca_int1
cpd iin 0 2p
rpd iin 0 1g
cdac1 sum1 0 50f
vcal cal 0 0

* integrator 2 with the probe between its OTA and its output
xint2 vdd 0 vcm y1 sum out ota cmp ibias en rst t0 t1 t2 t3 furca_int2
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

* dac2, comparator with the direct dac, resonator input
cdac2 sum 0 50f
ccmp cmp 0 20f
cdirect cmp 0 30f
vcmb vcmb 0 0.7
xres vdd 0 vcm vcmb out sum1 inverted inverted ibiasr en furca_resonator

.control
* one thread a run
set num_threads=1
save ota out sum vcm xint2.xota.tail vdd vprobe#branch
op
let vsd = v(vdd) - v(xint2.xota.tail)
echo "tail_vsd_v = $&vsd"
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

* reset, code 7, photodiode parked
alter vt3 dc = 0
alter vrst dc = $vdv
alter vcal dc = $vdv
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

* integrating at the ends of the swing, code 7
alter vrst dc = 0
alter vcal dc = 0

* y2 held 0.45 V above vcm
alter vhold dc = 0.45
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e3 1e10
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e10
let t = -1/(1 - 1/(2*(ac7.i(vprobe)*ac8.v(ota) - ac7.v(ota)*ac8.i(vprobe)) + ac7.v(ota) + ac8.i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_high_hz when tdb=0 fall=last
meas ac phase_high_deg find tph when tdb=0 fall=last
let pm_high = 180 + phase_high_deg
let ugf_high_mhz = ugf_high_hz/1e6
echo "pm_high_deg = $&pm_high"
echo "ugf_high_mhz = $&ugf_high_mhz"
set pm4 = $&pm_high
set ugf4 = $&ugf_high_mhz
let gain_high = db(ac7.v(ota)/(ac7.v(sum) - ac7.v(vcm)))
let gain_high_db = gain_high[0]
echo "gain_high_db = $&gain_high_db"
set gain4 = $&gain_high_db

* y2 held 0.45 V below vcm
alter vhold dc = -0.45
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e3 1e10
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e10
let t = -1/(1 - 1/(2*(ac9.i(vprobe)*ac10.v(ota) - ac9.v(ota)*ac10.i(vprobe)) + ac9.v(ota) + ac10.i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_low_hz when tdb=0 fall=last
meas ac phase_low_deg find tph when tdb=0 fall=last
let pm_low = 180 + phase_low_deg
let ugf_low_mhz = ugf_low_hz/1e6
echo "pm_low_deg = $&pm_low"
echo "ugf_low_mhz = $&ugf_low_mhz"
set pm5 = $&pm_low
set ugf5 = $&ugf_low_mhz
let gain_low = db(ac9.v(ota)/(ac9.v(sum) - ac9.v(vcm)))
let gain_low_db = gain_low[0]
echo "gain_low_db = $&gain_low_db"
set gain5 = $&gain_low_db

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
